* input charge over swing of a cell pin from small-signal capacitance along its dc transfer curve
.lib @MODELS@ @SECTION@
@INCLUDES@
.param vdd=@VDD@
.temp @TEMP@

vdd vdd 0 {vdd}
vss vss 0 0
vin @PIN@ 0 dc 0 ac 1
@SIDES@
xdut @CONNECTIONS@ @CELL@
cload @OUTPUT@ 0 @LOAD@

.control
let steps = @STEPS@
let total = 0
let previous = 0
let index = 0
while index <= steps
  let bias = @VDD@ * index / steps
  alter vin dc = $&bias
  ac lin 1 1e3 1e3
  let capacitance = -imag(i(vin)) / (2 * pi * 1e3)
  if index > 0
    let total = total + (capacitance + previous) / 2 * (@VDD@ / steps)
  end
  let previous = capacitance
  destroy all
  let index = index + 1
end
let charge_over_swing = total / @VDD@
echo "asxmeas charge_over_swing $&charge_over_swing"
.endc
.end
