@TITLE@
.lib @MODELS@ @SECTION@
.include @NETLIST@
.param vdd=@VDD@ tstart=@TSTART@ tramp=1e-10 cload=1e-15
.temp @TEMP@

vdd vdd 0 {vdd}
vss vss 0 0
@SOURCES@
xdut @CONNECTIONS@ @CELL@
cload @OUTPUT@ 0 {cload}

.control
compose ramps values @RAMPS@
compose loads values @LOADS@
compose steps values @STEPS@
compose stops values @STOPS@
let point = 0
while point < length(ramps)
  let ramp = ramps[point]
  let load = loads[point]
  let step = steps[point]
  let stop = stops[point]
  alterparam tramp = $&ramp
  alterparam cload = $&load
  reset
  tran $&step $&stop 0 $&step
  meas tran delay trig v(@INPUT@) val=@INPUT_THRESHOLD@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@OUTPUT_THRESHOLD@ @OUTPUT_EDGE@=LAST
  meas tran slew trig v(@OUTPUT@) val=@SLEW_FROM@ @OUTPUT_EDGE@=LAST targ v(@OUTPUT@) val=@SLEW_TO@ @OUTPUT_EDGE@=LAST
  meas tran charge integ i(vin) from=0 to=$&stop
  let settled = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  echo "asxmeas delay_$&point $&delay"
  echo "asxmeas slew_$&point $&slew"
  echo "asxmeas charge_$&point $&charge"
  echo "asxmeas settled_$&point $&settled"
  destroy all
  let point = point + 1
end
.endc
.end
