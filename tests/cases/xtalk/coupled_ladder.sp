* victim and buf_8 aggressor on a plain coupled RC ladder: the second route to the crosstalk deck's figures
.lib @MODELS@ @SECTION@
@INCLUDES@
.temp @TEMP@

vdd vdd 0 @VDD@
vss vss 0 0

* victim with its switching or held input
vin @PIN@ 0 pwl(0 @VICTIM_FROM@ @VICTIM_START@ @VICTIM_FROM@ @VICTIM_END@ @VICTIM_TO@)
xvictim @CONNECTIONS@ @CELL@

* aggressor
vagg ain 0 pwl(0 @AGGRESSOR_FROM@ @AGGRESSOR_START@ @AGGRESSOR_FROM@ @AGGRESSOR_END@ @AGGRESSOR_TO@)
xaggressor aout ain vdd vss sg13g2_buf_8

* ladder from the near ends (@OUTPUT@, aout) to the far ends (vfar, afar)
@LADDER@

* far-end loads and the receiver
cload vfar 0 @LOAD@
caggressor afar 0 @AGGRESSOR_LOAD@
xreceiver rout vfar vdd vss sg13g2_inv_2
creceiver rout 0 @RECEIVER_LOAD@

.control
tran @STEP@ @STOP@ 0 @STEP@
let final = v(vfar)[length(v(vfar)) - 1]
echo "asxmeas settled $&final"
if @GLITCH@ = 1
  * held victim, its excursion from rest and its width at half height
  meas tran extreme @EXTREME@ v(vfar)
  let peak = abs(extreme - @REST@)
  let half = (extreme + @REST@) / 2
  meas tran away when v(vfar)=$&half @AWAY@=1
  meas tran back when v(vfar)=$&half @BACK@=1
  let width = back - away
  meas tran reach when v(afar)=@VTH@ @AGGRESSOR_EDGE@=1
  let aggressor_delay = reach - @AGGRESSOR_START@
  echo "asxmeas peak $&peak"
  echo "asxmeas width $&width"
  echo "asxmeas aggressor_delay $&aggressor_delay"
else
  * switching victim, input to the far end's last crossing
  meas tran delay trig v(@PIN@) val=@VTH@ @EDGE@=1 targ v(vfar) val=@VTH@ @OUT_EDGE@=LAST
  meas tran arrival when v(vfar)=@VTH@ @OUT_EDGE@=LAST
  let cross = arrival - @VICTIM_START@
  echo "asxmeas delay $&delay"
  echo "asxmeas cross $&cross"
end
.endc
.end
