mim_unit: one MiM unit's capacitance from the AC current at 1 MHz, bottom plate held
vtop top 0 dc 0 ac 1
xunit top 0 mim_unit

.control
let w = 2 * pi * 1e6
ac lin 1 1e6 1e6
let c_unit = abs(imag(ac1.vtop#branch)) / w * 1e15
echo "c_unit_ff = $&c_unit"
.endc
.end
