@TITLE@
.include @SEGMENT@
.param cg1=@CG1@ cg2=@CG2@ cm=@CM@
.param r1=1e12 c1=1e-30 r2=1e12 c2=1e-30 rm=1e12 cmsub=1e-30 lm=1e6

* port 1 driven, port 2 held at ac ground
va1 p1 0 dc 0 ac 1
va2 q1 0 dc 0 ac 0
xa p1 q1 line_segment cg1={cg1} cg2={cg2} cm={cm} r1={r1} c1={c1}
+ r2={r2} c2={c2} rm={rm} cmsub={cmsub} lm={lm}

* port 2 driven, port 1 held at ac ground
vb1 p2 0 dc 0 ac 0
vb2 q2 0 dc 0 ac 1
xb p2 q2 line_segment cg1={cg1} cg2={cg2} cm={cm} r1={r1} c1={c1}
+ r2={r2} c2={c2} rm={rm} cmsub={cmsub} lm={lm}

.control
compose frequencies values @FREQUENCIES@
compose r1s values @R1@
compose c1s values @C1@
compose r2s values @R2@
compose c2s values @C2@
compose rms values @RM@
compose cms values @CMSUB@
compose lms values @LM@
let point = 0
while point < length(frequencies)
  let hertz = frequencies[point]
  let value = r1s[point]
  alterparam r1 = $&value
  let value = c1s[point]
  alterparam c1 = $&value
  let value = r2s[point]
  alterparam r2 = $&value
  let value = c2s[point]
  alterparam c2 = $&value
  let value = rms[point]
  alterparam rm = $&value
  let value = cms[point]
  alterparam cmsub = $&value
  let value = lms[point]
  alterparam lm = $&value
  reset
  ac lin 1 $&hertz $&hertz
  let omega = 2 * pi * hertz
  let g11 = real(-va1#branch)
  let g21 = real(-va2#branch)
  let g12 = real(-vb1#branch)
  let g22 = real(-vb2#branch)
  let c11 = imag(-va1#branch) / omega
  let c21 = imag(-va2#branch) / omega
  let c12 = imag(-vb1#branch) / omega
  let c22 = imag(-vb2#branch) / omega
  echo "asxmeas G11_$&point $&g11"
  echo "asxmeas G12_$&point $&g12"
  echo "asxmeas G21_$&point $&g21"
  echo "asxmeas G22_$&point $&g22"
  echo "asxmeas Cw11_$&point $&c11"
  echo "asxmeas Cw12_$&point $&c12"
  echo "asxmeas Cw21_$&point $&c21"
  echo "asxmeas Cw22_$&point $&c22"
  destroy all
  let point = point + 1
end
.endc
.end
