pd_hand: second simulations of the detector's slope and pole, and its R_D and C_H alone
* One detector at 2.73 V common mode and five levels of 0.5 us, each step at a zero crossing:
* 120 mV and 130 mV a side (the slope from two amplitudes), then 125 mV without and with 1 uA
* pushed into each hold node (the conductance that discharges the hold node under the carrier,
* which with C_H gives the pole), then 125 mV with 40, 85, 125 and 200 mV of offset on each side,
* as a VGA offset would put there (the two half-wave detectors should cancel it). A resistor_array_n and a mim_array_l beside it give R_D from an
* operating point and C_H from an AC run at 1 MHz.

.param cm_out=2.73 fc=20e6
vdd vdd 0 {vdd}
iib vdd ib 30u
vcm outcm 0 {cm_out}
venv env 0 pwl(0 0.12 0.5u 0.12 0.5u 0.13 1u 0.13 1u 0.125 4.5u 0.125)
voff off 0 pwl(0 0 2u 0 2u 0.04 2.5u 0.04 2.5u 0.085 3u 0.085 3u 0.125 3.5u 0.125 3.5u 0.2 4.5u 0.2)
bp inp 0 v = {cm_out} + v(off) + v(env) * sin(2 * pi * fc * time)
bn inn 0 v = {cm_out} - v(off) - v(env) * sin(2 * pi * fc * time)
iip 0 hp pwl(0 0 1.5u 0 1.5u 1u 2u 1u 2u 0 2.5u 0)
iin 0 hn pwl(0 0 1.5u 0 1.5u 1u 2u 1u 2u 0 2.5u 0)
xdet inp inn outcm hp hn ref zp zn ib vdd 0 agc_peak

* R_D: one section at 1 V; C_H: one section driven at 1 MHz, the other held
vr ra 0 dc 1
xr ra 0 rb 0 0 resistor_array_n
vrb rb 0 dc 0
vc ca 0 dc 0 ac 1
vcb cb 0 dc 0
xc ca cb 0 0 mim_array_l

.control
op
let rd_ohm = 1 / abs(i(vr))
echo "rd_ohm = $&rd_ohm"
ac lin 1 1e6 1e6
let ch_pf = abs(imag(vc#branch)) / (2 * pi * 1e6) * 1e12
echo "ch_pf = $&ch_pf"
tran 0.1n 4.5u 0 0.1n
let h = (v(hp) + v(hn)) / 2
meas tran h120 avg h from=0.3u to=0.5u
meas tran h130 avg h from=0.8u to=1u
meas tran h125 avg h from=1.3u to=1.5u
meas tran h125i avg h from=1.8u to=2u
meas tran h125o avg h from=2.3u to=2.5u
meas tran hp125o avg v(hp) from=2.3u to=2.5u
meas tran h085 avg h from=2.8u to=3u
meas tran h125x avg h from=3.3u to=3.5u
meas tran h200 avg h from=4.3u to=4.5u
let slope2 = (h130 - h120) / 0.01
let g_us = 1e-6 / (h125i - h125) * 1e6
echo "slope2 = $&slope2"
echo "g_us = $&g_us"
let offset_shift_mv = (h125o - h125) * 1000
let offset_p_mv = (hp125o - h125) * 1000
echo "offset_shift_mv = $&offset_shift_mv"
echo "offset_p_mv = $&offset_p_mv"
let offset_85_mv = (h085 - h125) * 1000
let offset_125_mv = (h125x - h125) * 1000
let offset_200_mv = (h200 - h125) * 1000
echo "offset_85_mv = $&offset_85_mv"
echo "offset_125_mv = $&offset_125_mv"
echo "offset_200_mv = $&offset_200_mv"
.endc
.end
