@TITLE@
.lib @MODELS@ @SECTION@
@INCLUDES@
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
* vectors made before the first run live in the constant plot, so they
* survive "destroy all"
let point = 0
let settled = 0
let doublings = 0
let unsettled = 0
let refined = 0
let done = 0
while point < @COUNT@
  let ramp = ramps[point]
  let load = loads[point]
  let step = steps[point]
  let stop = stops[point]
  alterparam tramp = $&ramp
  alterparam cload = $&load
  * A point whose output has not settled is run again with the time after
  * its input edge doubled, at most @DOUBLINGS@ times. The deck judges the
  * last run's end and prints its verdict, because the printed end value is
  * rounded to six digits and cannot be judged again at the limit.
  let doublings = 0
  let unsettled = 0
  let done = 0
  while done = 0
    reset
    tran $&step $&stop 0 $&step
    let settled = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    if abs(settled - @RAIL@) <= @SETTLE_LIMIT@
      let done = 1
    else
      if doublings = @DOUBLINGS@
        let done = 1
        let unsettled = 1
      else
        let stop = @TSTART@ + ramp + 2 * (stop - @TSTART@ - ramp)
        let doublings = doublings + 1
        destroy all
      end
    end
  end
  * The device models give ngspice no truncation error, so the step never
  * shrinks by itself: an output edge that spans fewer than
  * @COARSE_STEPS@ steps is run again with a step of a @FINE_STEPS@th of it.
  meas tran slew trig v(@OUTPUT@) val=@SLEW_FROM@ @OUTPUT_EDGE@=LAST targ v(@OUTPUT@) val=@SLEW_TO@ @OUTPUT_EDGE@=LAST
  let refined = 0
  if slew < @COARSE_STEPS@ * step
    let step = slew / @FINE_STEPS@
    let refined = 1
    destroy all
    reset
    tran $&step $&stop 0 $&step
    let settled = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
    if abs(settled - @RAIL@) > @SETTLE_LIMIT@
      let unsettled = 1
    end
    meas tran slew trig v(@OUTPUT@) val=@SLEW_FROM@ @OUTPUT_EDGE@=LAST targ v(@OUTPUT@) val=@SLEW_TO@ @OUTPUT_EDGE@=LAST
  end
  meas tran delay trig v(@INPUT@) val=@INPUT_THRESHOLD@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@OUTPUT_THRESHOLD@ @OUTPUT_EDGE@=LAST
  meas tran charge integ i(vin) from=0 to=$&stop
  echo "asxmeas delay_$&point $&delay"
  echo "asxmeas slew_$&point $&slew"
  echo "asxmeas charge_$&point $&charge"
  echo "asxmeas settled_$&point $&settled"
  echo "asxmeas doublings_$&point $&doublings"
  echo "asxmeas unsettled_$&point $&unsettled"
  echo "asxmeas refined_$&point $&refined"
  destroy all
  let point = point + 1
end
.endc
.end
