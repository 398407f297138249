mim_caps: capacitance of each section of the MiM array sizes and their ratio
* AC at 1 MHz into one top plate at a time, with the other top plate, the bottom plate b and vss
* held by their sources at 0 V. The ratio error is the difference of the two sections over their mean.

vta_s ta_s 0 dc 0 ac 0
vtb_s tb_s 0 dc 0 ac 0
vb_s b_s 0 dc 0 ac 0
xs ta_s tb_s b_s 0 mim_array_s

vta_m ta_m 0 dc 0 ac 0
vtb_m tb_m 0 dc 0 ac 0
vb_m b_m 0 dc 0 ac 0
xm ta_m tb_m b_m 0 mim_array_m

vta_l ta_l 0 dc 0 ac 0
vtb_l tb_l 0 dc 0 ac 0
vb_l b_l 0 dc 0 ac 0
xl ta_l tb_l b_l 0 mim_array_l

vta_i ta_i 0 dc 0 ac 0
vtb_i tb_i 0 dc 0 ac 0
vb_i b_i 0 dc 0 ac 0
xi ta_i tb_i b_i 0 mim_array_i

.control
let w = 2 * pi * 1e6

* section A
alter @vta_s[acmag] = 1
alter @vta_m[acmag] = 1
alter @vta_l[acmag] = 1
alter @vta_i[acmag] = 1
ac lin 1 1e6 1e6

* section B
alter @vta_s[acmag] = 0
alter @vta_m[acmag] = 0
alter @vta_l[acmag] = 0
alter @vta_i[acmag] = 0
alter @vtb_s[acmag] = 1
alter @vtb_m[acmag] = 1
alter @vtb_l[acmag] = 1
alter @vtb_i[acmag] = 1
ac lin 1 1e6 1e6

* capacitance in fF from each run's branch current
let c_a_s = abs(imag(ac1.vta_s#branch)) / w * 1e15
let c_a_m = abs(imag(ac1.vta_m#branch)) / w * 1e15
let c_a_l = abs(imag(ac1.vta_l#branch)) / w * 1e15
let c_b_s = abs(imag(ac2.vtb_s#branch)) / w * 1e15
let c_b_m = abs(imag(ac2.vtb_m#branch)) / w * 1e15
let c_b_l = abs(imag(ac2.vtb_l#branch)) / w * 1e15
let c_a_i = abs(imag(ac1.vta_i#branch)) / w * 1e15
let c_b_i = abs(imag(ac2.vtb_i#branch)) / w * 1e15

* each size's figures
let ratio_s = 100 * abs(c_a_s - c_b_s) / ((c_a_s + c_b_s) / 2)
echo "c_a_ff_s = $&c_a_s"
echo "c_b_ff_s = $&c_b_s"
echo "ratio_error_pct = $&ratio_s"
let ratio_m = 100 * abs(c_a_m - c_b_m) / ((c_a_m + c_b_m) / 2)
echo "c_a_ff_m = $&c_a_m"
echo "c_b_ff_m = $&c_b_m"
echo "ratio_error_pct = $&ratio_m"
let ratio_l = 100 * abs(c_a_l - c_b_l) / ((c_a_l + c_b_l) / 2)
echo "c_a_ff_l = $&c_a_l"
echo "c_b_ff_l = $&c_b_l"
echo "ratio_error_pct = $&ratio_l"
let ratio_i = 100 * abs(c_a_i - c_b_i) / ((c_a_i + c_b_i) / 2)
echo "c_a_ff_i = $&c_a_i"
echo "c_b_ff_i = $&c_b_i"
echo "ratio_error_pct = $&ratio_i"
.endc
.end
