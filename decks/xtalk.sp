@TITLE@
.lib @MODELS@ @SECTION@
@INCLUDES@
.include @SEGMENT@
.param vdd=@VDD@ tramp=@RAMP@ vfrom=0 vto=0 afrom=0 ato=0 tvictim=@TVICTIM@ tagg=@TVICTIM@
.temp @TEMP@

vdd vdd 0 {vdd}
vss vss 0 0

* victim cell, its switching input and its side inputs
vin @PIN@ 0 pwl(0 {vfrom} {tvictim} {vfrom} {tvictim+tramp} {vto})
@SIDES@
xvictim @CONNECTIONS@ @CELL@

* aggressor
vagg ain 0 pwl(0 {afrom} {tagg} {afrom} {tagg+tramp} {ato})
xaggressor aout ain vdd vss sg13g2_buf_8

* coupled pair, far-end loads and the victim's receiver
@LINE@
xline @OUTPUT@ aout vfar afar coupled_line
cload vfar 0 @LOAD@
caggressor afar 0 @AGGRESSOR_LOAD@
xreceiver rout vfar vdd vss sg13g2_inv_2
creceiver rout 0 @RECEIVER_LOAD@

.control
* vectors made before the first run live in the constant plot, so they
* survive "destroy all"; measurements are copied into them
let vth = @VDD@ * @THRESHOLD@
let step = @STEP@
let stop = @STOP@
let early = @TVICTIM@
let half = 0
let value = 0
let width = 0
let low_width = 0
let high_width = 0
let rise_delay = 0
let fall_delay = 0
let quiet_cross = 0
let quiet_slew = 0
let lowest = 0
let first = 0
let highest = 0
let coarse = @COARSE@
let golden = 0.6180339887
let best_trial = 0
let flat = 0
let last_score = 0
let flat_tolerance = 0.1e-12
let drop_tolerance = 2e-12
let phase = 0
let steps = 0
let which = 1
let x1 = 0
let x2 = 0
let f1 = 0
let f2 = 0
let low_end = 0
let high_end = 0
let direction = 0
let aggressor_delay = 0
let runs = 0
let best_score = 0
let best_offset = 0
let best_delay = 0
let best_crossings = 0
let spacing = 0
let trial = 0
let offset = 0
let start = 0
let score = 0
let count = 0
let top = 0
let k = 0
let u0 = 0
let u2 = 0
let d0 = 0
let d2 = 0
let curve = 0
let slope = 0
let ramp = @RAMP@
let quiet_delay = 0
let settle = 0
let worst_settle = 0

* the glitch runs and the offset search are left out of a quiet-only deck
if @FULL@ = 1

* glitch low: victim held low, aggressor rises
alterparam vfrom = @HELD_LOW@
alterparam vto = @HELD_LOW@
alterparam afrom = 0
alterparam ato = @VDD@
alterparam tagg = @TVICTIM@
reset
tran $&step $&stop 0 $&step
let wave = v(vfar)
@PEAK@
let half = top / 2
meas tran m_width trig v(vfar) val=$&half rise=1 targ v(vfar) val=$&half fall=LAST
meas tran m_cross when v(afar)=$&vth rise=1
let low_width = m_width
let rise_delay = m_cross - early
let settle = v(vfar)[length(v(vfar)) - 1]
echo "asxmeas glitch_low_peak $&top"
echo "asxmeas glitch_low_settled $&settle"
echo "asxmeas glitch_low_width $&m_width"
echo "asxmeas aggressor_rise_delay $&rise_delay"
destroy all

* glitch high: victim held high, aggressor falls
alterparam vfrom = @HELD_HIGH@
alterparam vto = @HELD_HIGH@
alterparam afrom = @VDD@
alterparam ato = 0
reset
tran $&step $&stop 0 $&step
let wave = -v(vfar)
@PEAK@
let value = @VDD@ + top
let half = @VDD@ - value / 2
meas tran m_width trig v(vfar) val=$&half fall=1 targ v(vfar) val=$&half rise=LAST
meas tran m_cross when v(afar)=$&vth fall=1
let high_width = m_width
let fall_delay = m_cross - early
let settle = v(vfar)[length(v(vfar)) - 1]
echo "asxmeas glitch_high_peak $&value"
echo "asxmeas glitch_high_settled $&settle"
echo "asxmeas glitch_high_width $&m_width"
echo "asxmeas aggressor_fall_delay $&fall_delay"
destroy all
end

* quiet: aggressor held low
alterparam vfrom = @FROM@
alterparam vto = @TO@
alterparam afrom = 0
alterparam ato = 0
reset
tran $&step $&stop 0 $&step
meas tran m_delay trig v(@PIN@) val=$&vth @EDGE@=1 targ v(vfar) val=$&vth @OUT_EDGE@=LAST
meas tran m_cross when v(vfar)=$&vth @OUT_EDGE@=LAST
meas tran m_slew trig v(vfar) val=@SLEW_FROM@ @OUT_EDGE@=LAST targ v(vfar) val=@SLEW_TO@ @OUT_EDGE@=LAST
let quiet_cross = m_cross - early
let quiet_slew = m_slew
let quiet_delay = m_delay
let value = v(vfar)[length(v(vfar)) - 1]
let above = v(vfar) gt vth
let flips = abs(above[1,length(above) - 1] - above[0,length(above) - 2])
let count = mean(flips) * length(flips)
echo "asxmeas quiet_delay $&m_delay"
echo "asxmeas quiet_slew $&m_slew"
echo "asxmeas quiet_crossings $&count"
echo "asxmeas quiet_settled $&value"
destroy all

* window of aggressor offsets around the aligned far-end crossing
let width = low_width
if high_width > width
  let width = high_width
end
let lowest = -2 * width
let highest = width + quiet_slew / 0.6

* same direction, then opposite: the least victim delay, then the latest
* receiver. A coarse scan brackets the best offset, and golden-section steps
* narrow the bracket; the best offset ever run is the one reported.
let direction = 0
while direction < 2 * @FULL@
  if direction = 0
    alterparam afrom = @SAME_FROM@
    alterparam ato = @SAME_TO@
    let aggressor_delay = @SAME_DELAY@
  else
    alterparam afrom = @OPPOSITE_FROM@
    alterparam ato = @OPPOSITE_TO@
    let aggressor_delay = @OPPOSITE_DELAY@
  end
  * the earliest offset whose aggressor edge still starts after time zero
  let first = lowest
  if first < aggressor_delay - early - quiet_cross + 20e-12
    let first = aggressor_delay - early - quiet_cross + 20e-12
  end
  let runs = 0
  let spacing = 0
  if @FIXED@ = 1
    if direction = 0
      let first = @SAME_OFFSET@
    else
      let first = @OPPOSITE_OFFSET@
    end
  else
    let spacing = (highest - first) / (coarse - 1)
  end
  let trial = 0
  let phase = 0
  let steps = 0
  while phase < 4
    if phase = 0
      let offset = first + trial * spacing
    end
    if phase = 1
      let offset = x1
    end
    if phase = 2
      let offset = x2
    end
    if phase = 3
      if which = 1
        let offset = x1
      else
        let offset = x2
      end
    end
    let start = early + quiet_cross - aggressor_delay + offset
    alterparam tagg = $&start

    * each run ends after its later edge, a quiet delay, four slews and two glitch widths
    let stop = early
    if start > stop
      let stop = start
    end
    let stop = stop + ramp + quiet_delay + 4 * quiet_slew + 2 * width
    reset
    tran $&step $&stop 0 $&step
    meas tran m_delay trig v(@PIN@) val=$&vth @EDGE@=1 targ v(vfar) val=$&vth @OUT_EDGE@=LAST
    meas tran m_receiver when v(rout)=$&vth @RECEIVER_EDGE@=LAST
    let above = v(vfar) gt vth
    let flips = abs(above[1,length(above) - 1] - above[0,length(above) - 2])
    let count = mean(flips) * length(flips)
    let settle = abs(v(vfar)[length(v(vfar)) - 1] - @RAIL@)
    if settle > worst_settle
      let worst_settle = settle
    end
    if direction = 0
      let score = -m_delay
    else
      let score = m_receiver
    end
    if runs = 0
      let best_score = score - 1
    end
    * Two coarse runs in a row with one score, below the best and both after
    * the aligned crossing, end the scan: the aggressor then comes too late to
    * move the victim's last crossing, and the later offsets, the longest runs,
    * would give that score again. Before the aligned crossing a flat stretch
    * can still precede the best.
    let flat = 0
    if phase = 0
      if trial > 0
        if offset - spacing > 0
          if abs(score - last_score) < flat_tolerance
            if score < best_score - drop_tolerance
              if last_score < best_score - drop_tolerance
                let flat = 1
              end
            end
          end
        end
      end
    end
    let last_score = score
    if score > best_score
      let best_score = score
      let best_offset = offset
      let best_delay = m_delay
      let best_crossings = count
      if phase = 0
        let best_trial = trial
      end
    end
    let runs = runs + 1
    destroy all

    if phase = 0
      let trial = trial + 1
      if flat = 1
        let trial = coarse
      end
      if trial = coarse
        let low_end = first + (best_trial - 1) * spacing
        if best_trial = 0
          let low_end = first
        end
        let high_end = first + (best_trial + 1) * spacing
        if best_trial = coarse - 1
          let high_end = highest
        end
        let x1 = high_end - golden * (high_end - low_end)
        let x2 = low_end + golden * (high_end - low_end)
        let phase = 1
        if @FIXED@ = 1
          let phase = 4
        end
      end
    else
      if phase = 1
        let f1 = score
        let phase = 2
      else
        if phase = 2
          let f2 = score
          let phase = 3
        else
          if which = 1
            let f1 = score
          else
            let f2 = score
          end
          let steps = steps + 1
        end
        if steps = @GOLDEN@
          let phase = 4
        else
          if f1 > f2
            let high_end = x2
            let x2 = x1
            let f2 = f1
            let x1 = high_end - golden * (high_end - low_end)
            let which = 1
          else
            let low_end = x1
            let x1 = x2
            let f1 = f2
            let x2 = low_end + golden * (high_end - low_end)
            let which = 2
          end
        end
      end
    end
  end
  if direction = 0
    echo "asxmeas helped_delay $&best_delay"
    echo "asxmeas helped_offset $&best_offset"
    echo "asxmeas helped_crossings $&best_crossings"
  else
    echo "asxmeas hurt_delay $&best_delay"
    echo "asxmeas hurt_offset $&best_offset"
    echo "asxmeas hurt_crossings $&best_crossings"
  end
  echo "asxmeas runs_$&direction $&runs"
  let direction = direction + 1
end
if @FULL@ = 1
  echo "asxmeas search_unsettled $&worst_settle"
end
.endc
.end
