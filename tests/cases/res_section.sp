res_section: section A of a four-segment resistor array at 10 uA
ia 0 a1 dc 10u
x1 a1 0 b1 0 0 res_section

.control
op
let r_section = v(a1) / 10e-6
echo "r_section_ohm = $&r_section"
.endc
.end
