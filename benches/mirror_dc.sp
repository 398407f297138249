mirror_dc: output current of every mirror against its ideal ratio over the output range
* 10 uA into each reference. The cascode gate sits 0.4 V beyond a diode copy of the reference
* side (four fingers), and the output is swept over 0.6 to 3.0 V from its rail: out from 0.6 to
* 3.0 V for NMOS, from vdd - 0.6 down to vdd - 3.0 V for PMOS.

vsupply vdd 0 {vdd}
vsweep sweep 0 dc 1.5
esweep sweep_p 0 vdd sweep 1

* current_mirror_n1_s
iref_n1_s vdd ref_n1_s 10u
ibias_n1_s vdd diode_n1_s 10u
xdiode_n1_s_1 diode_n1_s diode_n1_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
xdiode_n1_s_2 diode_n1_s diode_n1_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
xdiode_n1_s_3 diode_n1_s diode_n1_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
xdiode_n1_s_4 diode_n1_s diode_n1_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
vshift_n1_s casc_n1_s diode_n1_s dc 0.4
vout_n1_s out_n1_s sweep dc 0
xn1_s ref_n1_s out_n1_s casc_n1_s 0 current_mirror_n1_s

* current_mirror_n2_s
iref_n2_s vdd ref_n2_s 10u
ibias_n2_s vdd diode_n2_s 10u
xdiode_n2_s_1 diode_n2_s diode_n2_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
xdiode_n2_s_2 diode_n2_s diode_n2_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
xdiode_n2_s_3 diode_n2_s diode_n2_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
xdiode_n2_s_4 diode_n2_s diode_n2_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1
vshift_n2_s casc_n2_s diode_n2_s dc 0.4
vout_n2_s out_n2_s sweep dc 0
xn2_s ref_n2_s out_n2_s casc_n2_s 0 current_mirror_n2_s

* current_mirror_p1_s
iref_p1_s ref_p1_s 0 10u
ibias_p1_s diode_p1_s 0 10u
xdiode_p1_s_1 diode_p1_s diode_p1_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xdiode_p1_s_2 diode_p1_s diode_p1_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xdiode_p1_s_3 diode_p1_s diode_p1_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xdiode_p1_s_4 diode_p1_s diode_p1_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
vshift_p1_s diode_p1_s casc_p1_s dc 0.4
vout_p1_s out_p1_s sweep_p dc 0
xp1_s ref_p1_s out_p1_s casc_p1_s vdd current_mirror_p1_s

* current_mirror_p2_s
iref_p2_s ref_p2_s 0 10u
ibias_p2_s diode_p2_s 0 10u
xdiode_p2_s_1 diode_p2_s diode_p2_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xdiode_p2_s_2 diode_p2_s diode_p2_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xdiode_p2_s_3 diode_p2_s diode_p2_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xdiode_p2_s_4 diode_p2_s diode_p2_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
vshift_p2_s diode_p2_s casc_p2_s dc 0.4
vout_p2_s out_p2_s sweep_p dc 0
xp2_s ref_p2_s out_p2_s casc_p2_s vdd current_mirror_p2_s

* current_mirror_n1_m
iref_n1_m vdd ref_n1_m 10u
ibias_n1_m vdd diode_n1_m 10u
xdiode_n1_m_1 diode_n1_m diode_n1_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n1_m_2 diode_n1_m diode_n1_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n1_m_3 diode_n1_m diode_n1_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n1_m_4 diode_n1_m diode_n1_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
vshift_n1_m casc_n1_m diode_n1_m dc 0.4
vout_n1_m out_n1_m sweep dc 0
xn1_m ref_n1_m out_n1_m casc_n1_m 0 current_mirror_n1_m

* current_mirror_n2_m
iref_n2_m vdd ref_n2_m 10u
ibias_n2_m vdd diode_n2_m 10u
xdiode_n2_m_1 diode_n2_m diode_n2_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n2_m_2 diode_n2_m diode_n2_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n2_m_3 diode_n2_m diode_n2_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n2_m_4 diode_n2_m diode_n2_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
vshift_n2_m casc_n2_m diode_n2_m dc 0.4
vout_n2_m out_n2_m sweep dc 0
xn2_m ref_n2_m out_n2_m casc_n2_m 0 current_mirror_n2_m

* current_mirror_p1_m
iref_p1_m ref_p1_m 0 10u
ibias_p1_m diode_p1_m 0 10u
xdiode_p1_m_1 diode_p1_m diode_p1_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p1_m_2 diode_p1_m diode_p1_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p1_m_3 diode_p1_m diode_p1_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p1_m_4 diode_p1_m diode_p1_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
vshift_p1_m diode_p1_m casc_p1_m dc 0.4
vout_p1_m out_p1_m sweep_p dc 0
xp1_m ref_p1_m out_p1_m casc_p1_m vdd current_mirror_p1_m

* current_mirror_p2_m
iref_p2_m ref_p2_m 0 10u
ibias_p2_m diode_p2_m 0 10u
xdiode_p2_m_1 diode_p2_m diode_p2_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p2_m_2 diode_p2_m diode_p2_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p2_m_3 diode_p2_m diode_p2_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p2_m_4 diode_p2_m diode_p2_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
vshift_p2_m diode_p2_m casc_p2_m dc 0.4
vout_p2_m out_p2_m sweep_p dc 0
xp2_m ref_p2_m out_p2_m casc_p2_m vdd current_mirror_p2_m

* current_mirror_n1_l
iref_n1_l vdd ref_n1_l 10u
ibias_n1_l vdd diode_n1_l 10u
xdiode_n1_l_1 diode_n1_l diode_n1_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
xdiode_n1_l_2 diode_n1_l diode_n1_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
xdiode_n1_l_3 diode_n1_l diode_n1_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
xdiode_n1_l_4 diode_n1_l diode_n1_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
vshift_n1_l casc_n1_l diode_n1_l dc 0.4
vout_n1_l out_n1_l sweep dc 0
xn1_l ref_n1_l out_n1_l casc_n1_l 0 current_mirror_n1_l

* current_mirror_n2_l
iref_n2_l vdd ref_n2_l 10u
ibias_n2_l vdd diode_n2_l 10u
xdiode_n2_l_1 diode_n2_l diode_n2_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
xdiode_n2_l_2 diode_n2_l diode_n2_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
xdiode_n2_l_3 diode_n2_l diode_n2_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
xdiode_n2_l_4 diode_n2_l diode_n2_l 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2
vshift_n2_l casc_n2_l diode_n2_l dc 0.4
vout_n2_l out_n2_l sweep dc 0
xn2_l ref_n2_l out_n2_l casc_n2_l 0 current_mirror_n2_l

* current_mirror_p1_l
iref_p1_l ref_p1_l 0 10u
ibias_p1_l diode_p1_l 0 10u
xdiode_p1_l_1 diode_p1_l diode_p1_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xdiode_p1_l_2 diode_p1_l diode_p1_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xdiode_p1_l_3 diode_p1_l diode_p1_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xdiode_p1_l_4 diode_p1_l diode_p1_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
vshift_p1_l diode_p1_l casc_p1_l dc 0.4
vout_p1_l out_p1_l sweep_p dc 0
xp1_l ref_p1_l out_p1_l casc_p1_l vdd current_mirror_p1_l

* current_mirror_p2_l
iref_p2_l ref_p2_l 0 10u
ibias_p2_l diode_p2_l 0 10u
xdiode_p2_l_1 diode_p2_l diode_p2_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xdiode_p2_l_2 diode_p2_l diode_p2_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xdiode_p2_l_3 diode_p2_l diode_p2_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
xdiode_p2_l_4 diode_p2_l diode_p2_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=2
vshift_p2_l diode_p2_l casc_p2_l dc 0.4
vout_p2_l out_p2_l sweep_p dc 0
xp2_l ref_p2_l out_p2_l casc_p2_l vdd current_mirror_p2_l

* current_mirror_n4_m
iref_n4_m vdd ref_n4_m 10u
ibias_n4_m vdd diode_n4_m 10u
xdiode_n4_m_1 diode_n4_m diode_n4_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n4_m_2 diode_n4_m diode_n4_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n4_m_3 diode_n4_m diode_n4_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
xdiode_n4_m_4 diode_n4_m diode_n4_m 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
vshift_n4_m casc_n4_m diode_n4_m dc 0.4
vout_n4_m out_n4_m sweep dc 0
xn4_m ref_n4_m out_n4_m casc_n4_m 0 current_mirror_n4_m

* current_mirror_p4_m
iref_p4_m ref_p4_m 0 10u
ibias_p4_m diode_p4_m 0 10u
xdiode_p4_m_1 diode_p4_m diode_p4_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p4_m_2 diode_p4_m diode_p4_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p4_m_3 diode_p4_m diode_p4_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xdiode_p4_m_4 diode_p4_m diode_p4_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
vshift_p4_m diode_p4_m casc_p4_m dc 0.4
vout_p4_m out_p4_m sweep_p dc 0
xp4_m ref_p4_m out_p4_m casc_p4_m vdd current_mirror_p4_m

* current_mirror_n4_w
iref_n4_w vdd ref_n4_w 10u
ibias_n4_w vdd diode_n4_w 10u
xdiode_n4_w_1 diode_n4_w diode_n4_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xdiode_n4_w_2 diode_n4_w diode_n4_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xdiode_n4_w_3 diode_n4_w diode_n4_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xdiode_n4_w_4 diode_n4_w diode_n4_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n4_w casc_n4_w diode_n4_w dc 0.4
vout_n4_w out_n4_w sweep dc 0
xn4_w ref_n4_w out_n4_w casc_n4_w 0 current_mirror_n4_w

* current_mirror_n2_c
iref_n2_c vdd ref_n2_c 10u
ibias_n2_c vdd diode_n2_c 10u
xdiode_n2_c_1 diode_n2_c diode_n2_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4.6 L=1
xdiode_n2_c_2 diode_n2_c diode_n2_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4.6 L=1
xdiode_n2_c_3 diode_n2_c diode_n2_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4.6 L=1
xdiode_n2_c_4 diode_n2_c diode_n2_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4.6 L=1
vshift_n2_c casc_n2_c diode_n2_c dc 0.4
vout_n2_c out_n2_c sweep dc 0
xn2_c ref_n2_c out_n2_c casc_n2_c 0 current_mirror_n2_c

* current_mirror_n1_x
iref_n1_x vdd ref_n1_x 10u
ibias_n1_x vdd diode_n1_x 10u
xdiode_n1_x_1 diode_n1_x diode_n1_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xdiode_n1_x_2 diode_n1_x diode_n1_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xdiode_n1_x_3 diode_n1_x diode_n1_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xdiode_n1_x_4 diode_n1_x diode_n1_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
vshift_n1_x casc_n1_x diode_n1_x dc 0.4
vout_n1_x out_n1_x sweep dc 0
xn1_x ref_n1_x out_n1_x casc_n1_x 0 current_mirror_n1_x

* current_mirror_p1_x
iref_p1_x ref_p1_x 0 10u
ibias_p1_x diode_p1_x 0 10u
xdiode_p1_x_1 diode_p1_x diode_p1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5
xdiode_p1_x_2 diode_p1_x diode_p1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5
xdiode_p1_x_3 diode_p1_x diode_p1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5
xdiode_p1_x_4 diode_p1_x diode_p1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=5
vshift_p1_x diode_p1_x casc_p1_x dc 0.4
vout_p1_x out_p1_x sweep_p dc 0
xp1_x ref_p1_x out_p1_x casc_p1_x vdd current_mirror_p1_x

* current_mirror_n2_x
iref_n2_x vdd ref_n2_x 10u
ibias_n2_x vdd diode_n2_x 10u
xdiode_n2_x_1 diode_n2_x diode_n2_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xdiode_n2_x_2 diode_n2_x diode_n2_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xdiode_n2_x_3 diode_n2_x diode_n2_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xdiode_n2_x_4 diode_n2_x diode_n2_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
vshift_n2_x casc_n2_x diode_n2_x dc 0.4
vout_n2_x out_n2_x sweep dc 0
xn2_x ref_n2_x out_n2_x casc_n2_x 0 current_mirror_n2_x

.control
dc vsweep 0.6 3.0 0.05

* worst error over the sweep, each mirror
let error_n1_s = vecmax(100 * abs(abs(i(vout_n1_s)) / 1e-5 - 1))
let error_n2_s = vecmax(100 * abs(abs(i(vout_n2_s)) / 2e-5 - 1))
let error_p1_s = vecmax(100 * abs(abs(i(vout_p1_s)) / 1e-5 - 1))
let error_p2_s = vecmax(100 * abs(abs(i(vout_p2_s)) / 2e-5 - 1))
let error_n1_m = vecmax(100 * abs(abs(i(vout_n1_m)) / 1e-5 - 1))
let error_n2_m = vecmax(100 * abs(abs(i(vout_n2_m)) / 2e-5 - 1))
let error_p1_m = vecmax(100 * abs(abs(i(vout_p1_m)) / 1e-5 - 1))
let error_p2_m = vecmax(100 * abs(abs(i(vout_p2_m)) / 2e-5 - 1))
let error_n1_l = vecmax(100 * abs(abs(i(vout_n1_l)) / 1e-5 - 1))
let error_n2_l = vecmax(100 * abs(abs(i(vout_n2_l)) / 2e-5 - 1))
let error_p1_l = vecmax(100 * abs(abs(i(vout_p1_l)) / 1e-5 - 1))
let error_p2_l = vecmax(100 * abs(abs(i(vout_p2_l)) / 2e-5 - 1))
let error_n4_m = vecmax(100 * abs(abs(i(vout_n4_m)) / 4e-5 - 1))
let error_p4_m = vecmax(100 * abs(abs(i(vout_p4_m)) / 4e-5 - 1))
let error_n4_w = vecmax(100 * abs(abs(i(vout_n4_w)) / 4e-5 - 1))
let error_n2_c = vecmax(100 * abs(abs(i(vout_n2_c)) / 2e-5 - 1))
let error_n1_x = vecmax(100 * abs(abs(i(vout_n1_x)) / 1e-5 - 1))
let error_p1_x = vecmax(100 * abs(abs(i(vout_p1_x)) / 1e-5 - 1))
let error_n2_x = vecmax(100 * abs(abs(i(vout_n2_x)) / 2e-5 - 1))

* output over reference at 1.8 V from the rail
let ratio_n1_s = abs(i(vout_n1_s)[24]) / 1e-5
let ratio_n2_s = abs(i(vout_n2_s)[24]) / 1e-5
let ratio_p1_s = abs(i(vout_p1_s)[24]) / 1e-5
let ratio_p2_s = abs(i(vout_p2_s)[24]) / 1e-5
let ratio_n1_m = abs(i(vout_n1_m)[24]) / 1e-5
let ratio_n2_m = abs(i(vout_n2_m)[24]) / 1e-5
let ratio_p1_m = abs(i(vout_p1_m)[24]) / 1e-5
let ratio_p2_m = abs(i(vout_p2_m)[24]) / 1e-5
let ratio_n1_l = abs(i(vout_n1_l)[24]) / 1e-5
let ratio_n2_l = abs(i(vout_n2_l)[24]) / 1e-5
let ratio_p1_l = abs(i(vout_p1_l)[24]) / 1e-5
let ratio_p2_l = abs(i(vout_p2_l)[24]) / 1e-5
let ratio_n4_m = abs(i(vout_n4_m)[24]) / 1e-5
let ratio_p4_m = abs(i(vout_p4_m)[24]) / 1e-5
let ratio_n4_w = abs(i(vout_n4_w)[24]) / 1e-5
let ratio_n2_c = abs(i(vout_n2_c)[24]) / 1e-5
let ratio_n1_x = abs(i(vout_n1_x)[24]) / 1e-5
let ratio_p1_x = abs(i(vout_p1_x)[24]) / 1e-5
let ratio_n2_x = abs(i(vout_n2_x)[24]) / 1e-5

echo "copy_error_pct_n1_s = $&error_n1_s"
echo "copy_error_pct = $&error_n1_s"
echo "ratio_n1_s = $&ratio_n1_s"
echo "copy_error_pct_n2_s = $&error_n2_s"
echo "copy_error_pct = $&error_n2_s"
echo "ratio_n2_s = $&ratio_n2_s"
echo "copy_error_pct_p1_s = $&error_p1_s"
echo "copy_error_pct = $&error_p1_s"
echo "ratio_p1_s = $&ratio_p1_s"
echo "copy_error_pct_p2_s = $&error_p2_s"
echo "copy_error_pct = $&error_p2_s"
echo "ratio_p2_s = $&ratio_p2_s"
echo "copy_error_pct_n1_m = $&error_n1_m"
echo "copy_error_pct = $&error_n1_m"
echo "ratio_n1_m = $&ratio_n1_m"
echo "copy_error_pct_n2_m = $&error_n2_m"
echo "copy_error_pct = $&error_n2_m"
echo "ratio_n2_m = $&ratio_n2_m"
echo "copy_error_pct_p1_m = $&error_p1_m"
echo "copy_error_pct = $&error_p1_m"
echo "ratio_p1_m = $&ratio_p1_m"
echo "copy_error_pct_p2_m = $&error_p2_m"
echo "copy_error_pct = $&error_p2_m"
echo "ratio_p2_m = $&ratio_p2_m"
echo "copy_error_pct_n1_l = $&error_n1_l"
echo "copy_error_pct = $&error_n1_l"
echo "ratio_n1_l = $&ratio_n1_l"
echo "copy_error_pct_n2_l = $&error_n2_l"
echo "copy_error_pct = $&error_n2_l"
echo "ratio_n2_l = $&ratio_n2_l"
echo "copy_error_pct_p1_l = $&error_p1_l"
echo "copy_error_pct = $&error_p1_l"
echo "ratio_p1_l = $&ratio_p1_l"
echo "copy_error_pct_p2_l = $&error_p2_l"
echo "copy_error_pct = $&error_p2_l"
echo "ratio_p2_l = $&ratio_p2_l"
echo "copy_error_pct_n4_m = $&error_n4_m"
echo "copy_error_pct = $&error_n4_m"
echo "ratio_n4_m = $&ratio_n4_m"
echo "copy_error_pct_p4_m = $&error_p4_m"
echo "copy_error_pct = $&error_p4_m"
echo "ratio_p4_m = $&ratio_p4_m"
echo "copy_error_pct_n4_w = $&error_n4_w"
echo "copy_error_pct = $&error_n4_w"
echo "ratio_n4_w = $&ratio_n4_w"
echo "copy_error_pct_n2_c = $&error_n2_c"
echo "copy_error_pct = $&error_n2_c"
echo "ratio_n2_c = $&ratio_n2_c"
echo "copy_error_pct_n1_x = $&error_n1_x"
echo "copy_error_pct = $&error_n1_x"
echo "ratio_n1_x = $&ratio_n1_x"
echo "copy_error_pct_p1_x = $&error_p1_x"
echo "copy_error_pct = $&error_p1_x"
echo "ratio_p1_x = $&ratio_p1_x"
echo "copy_error_pct_n2_x = $&error_n2_x"
echo "copy_error_pct = $&error_n2_x"
echo "ratio_n2_x = $&ratio_n2_x"
.endc
.end
