* quiet victim on a plain RC ladder: the second route to the crosstalk deck's ideal-ground quiet delay
.lib @MODELS@ @SECTION@
@INCLUDES@
.param vdd=@VDD@
.temp @TEMP@

vdd vdd 0 {vdd}
vss vss 0 0
vin @PIN@ 0 pwl(0 @FROM@ @EARLY@ @FROM@ @EARLY_END@ @TO@)
xvictim @CONNECTIONS@ @CELL@
@LADDER@
cload vfar 0 @LOAD@
xreceiver rout vfar vdd vss sg13g2_inv_2
creceiver rout 0 @RECEIVER_LOAD@

.control
tran @STEP@ @STOP@ 0 @STEP@
meas tran delay trig v(@PIN@) val=@VTH@ @EDGE@=1 targ v(vfar) val=@VTH@ @OUT_EDGE@=LAST
echo "asxmeas ladder_delay $&delay"
.endc
.end
