res_dc: resistance of each section of the resistor arrays and their ratio
* Each section carries 10 uA from a1 or b1 into its other end, which is grounded with vss.
* The ratio error is the difference of the two sections over their mean.

ia_s 0 a1_s dc 10u
ib_s 0 b1_s dc 10u
xs a1_s 0 b1_s 0 0 resistor_array_s

ia_m 0 a1_m dc 10u
ib_m 0 b1_m dc 10u
xm a1_m 0 b1_m 0 0 resistor_array_m

ia_l 0 a1_l dc 10u
ib_l 0 b1_l dc 10u
xl a1_l 0 b1_l 0 0 resistor_array_l

* the medium array with its segments in parallel
ia_pm 0 a1_pm dc 10u
ib_pm 0 b1_pm dc 10u
xpm a1_pm 0 b1_pm 0 0 resistor_array_pm

* the wide segments
ia_w 0 a1_w dc 10u
ib_w 0 b1_w dc 10u
xw a1_w 0 b1_w 0 0 resistor_array_w

* the narrow segments in series
ia_n 0 a1_n dc 10u
ib_n 0 b1_n dc 10u
xn a1_n 0 b1_n 0 0 resistor_array_n

* the output stage's tail, widest segments in series
ia_o 0 a1_o dc 10u
ib_o 0 b1_o dc 10u
xo a1_o 0 b1_o 0 0 resistor_array_o

* the output stage's load, widest segments in series, shorter than its tail
ia_q 0 a1_q dc 10u
ib_q 0 b1_q dc 10u
xq a1_q 0 b1_q 0 0 resistor_array_q

* the output stage's degeneration, widest segments in parallel
ia_d 0 a1_d dc 10u
ib_d 0 b1_d dc 10u
xd a1_d 0 b1_d 0 0 resistor_array_d

* the detector's V_R, long segments in parallel
ia_r 0 a1_r dc 10u
ib_r 0 b1_r dc 10u
xr a1_r 0 b1_r 0 0 resistor_array_r

.control
op

* section resistance in ohms from the voltage at 10 uA
let r_a_s = v(a1_s) / 10e-6
let r_b_s = v(b1_s) / 10e-6
let r_a_m = v(a1_m) / 10e-6
let r_b_m = v(b1_m) / 10e-6
let r_a_l = v(a1_l) / 10e-6
let r_b_l = v(b1_l) / 10e-6
let r_a_pm = v(a1_pm) / 10e-6
let r_b_pm = v(b1_pm) / 10e-6
let r_a_w = v(a1_w) / 10e-6
let r_b_w = v(b1_w) / 10e-6
let r_a_n = v(a1_n) / 10e-6
let r_b_n = v(b1_n) / 10e-6
let r_a_o = v(a1_o) / 10e-6
let r_b_o = v(b1_o) / 10e-6
let r_a_q = v(a1_q) / 10e-6
let r_b_q = v(b1_q) / 10e-6
let r_a_d = v(a1_d) / 10e-6
let r_b_d = v(b1_d) / 10e-6
let r_a_r = v(a1_r) / 10e-6
let r_b_r = v(b1_r) / 10e-6

* each size's figures
let ratio_s = 100 * abs(r_a_s - r_b_s) / ((r_a_s + r_b_s) / 2)
echo "r_a_ohm_s = $&r_a_s"
echo "r_b_ohm_s = $&r_b_s"
echo "ratio_error_pct = $&ratio_s"
let ratio_m = 100 * abs(r_a_m - r_b_m) / ((r_a_m + r_b_m) / 2)
echo "r_a_ohm_m = $&r_a_m"
echo "r_b_ohm_m = $&r_b_m"
echo "ratio_error_pct = $&ratio_m"
let ratio_l = 100 * abs(r_a_l - r_b_l) / ((r_a_l + r_b_l) / 2)
echo "r_a_ohm_l = $&r_a_l"
echo "r_b_ohm_l = $&r_b_l"
echo "ratio_error_pct = $&ratio_l"
let ratio_pm = 100 * abs(r_a_pm - r_b_pm) / ((r_a_pm + r_b_pm) / 2)
echo "r_a_ohm_pm = $&r_a_pm"
echo "r_b_ohm_pm = $&r_b_pm"
echo "ratio_error_pct = $&ratio_pm"
let ratio_w = 100 * abs(r_a_w - r_b_w) / ((r_a_w + r_b_w) / 2)
echo "r_a_ohm_w = $&r_a_w"
echo "r_b_ohm_w = $&r_b_w"
echo "ratio_error_pct = $&ratio_w"
let ratio_n = 100 * abs(r_a_n - r_b_n) / ((r_a_n + r_b_n) / 2)
echo "r_a_ohm_n = $&r_a_n"
echo "r_b_ohm_n = $&r_b_n"
echo "ratio_error_pct = $&ratio_n"
let ratio_o = 100 * abs(r_a_o - r_b_o) / ((r_a_o + r_b_o) / 2)
echo "r_a_ohm_o = $&r_a_o"
echo "r_b_ohm_o = $&r_b_o"
echo "ratio_error_pct = $&ratio_o"
let ratio_q = 100 * abs(r_a_q - r_b_q) / ((r_a_q + r_b_q) / 2)
echo "r_a_ohm_q = $&r_a_q"
echo "r_b_ohm_q = $&r_b_q"
echo "ratio_error_pct = $&ratio_q"
let ratio_d = 100 * abs(r_a_d - r_b_d) / ((r_a_d + r_b_d) / 2)
echo "r_a_ohm_d = $&r_a_d"
echo "r_b_ohm_d = $&r_b_d"
echo "ratio_error_pct = $&ratio_d"
let ratio_r = 100 * abs(r_a_r - r_b_r) / ((r_a_r + r_b_r) / 2)
echo "r_a_ohm_r = $&r_a_r"
echo "r_b_ohm_r = $&r_b_r"
echo "ratio_error_pct = $&ratio_r"
.endc
.end
