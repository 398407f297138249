vga_stage_hand: small-signal figures of stage 1 and the control generator for hand checks
* The bench's circuit at Vctrl = 1.65 V, with the gm of every input, load and control-pair finger
* read from the devices, then the line currents at 1.70 V. Two more arrays carry 10 uA each so
* R_S and R_C can be read as the stage and the control generator join them.

vdd vdd 0 3.3
iref vdd iref 10u
xbias iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ibc ibd ibi vdd 0 agc_bias
* the detector's and the integrator's bias outputs end at their levels in the loop
vibd ibd 0 1.38
vibi ibi 0 1.86
vctrl vctrl 0 dc 1.65
xctrl vctrl vcm ctrl_tp ctrl_tn vtp vtn vpf ibc vcasc_ctrl vcascn vcasc_load vcascp vdd 0 agc_vga_ctrl
vtp_meter ctrl_tp vtp 0
vtn_meter ctrl_tn vtn 0
vcm_in in_cm 0 1.65
vinp inp in_cm dc 0 ac 0.5
vinn inn in_cm dc 0 ac -0.5
x1 inp inn o1p o1n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage
x2 o1p o1n o2p o2n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage
x3 o2p o2n o3p o3n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage

* R_S: both sections in parallel; R_C: both in series
irs 0 rs_a 10u
xrs rs_a 0 rs_a 0 0 resistor_array_w
irc 0 rc_a 10u
xrc rc_a rc_mid rc_mid 0 0 resistor_array_s

.control
op
let gm_in = 0
let gmbs_in = 0
let gm_load = 0
let gm_ctrl = 0
let gmbs_ctrl = 0
* side A of each pair, finger by finger
let gm_in = gm_in + @m.x1.xinput.xa1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_in = gmbs_in + @m.x1.xinput.xa1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_load = gm_load + @m.x1.xload.xa1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_ctrl = gm_ctrl + @m.xctrl.xpair.xa1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_ctrl = gmbs_ctrl + @m.xctrl.xpair.xa1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_in = gm_in + @m.x1.xinput.xa2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_in = gmbs_in + @m.x1.xinput.xa2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_load = gm_load + @m.x1.xload.xa2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_ctrl = gm_ctrl + @m.xctrl.xpair.xa2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_ctrl = gmbs_ctrl + @m.xctrl.xpair.xa2.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_in = gm_in + @m.x1.xinput.xa3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_in = gmbs_in + @m.x1.xinput.xa3.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_load = gm_load + @m.x1.xload.xa3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_ctrl = gm_ctrl + @m.xctrl.xpair.xa3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_ctrl = gmbs_ctrl + @m.xctrl.xpair.xa3.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_in = gm_in + @m.x1.xinput.xa4.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_in = gmbs_in + @m.x1.xinput.xa4.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let gm_load = gm_load + @m.x1.xload.xa4.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_ctrl = gm_ctrl + @m.xctrl.xpair.xa4.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs_ctrl = gmbs_ctrl + @m.xctrl.xpair.xa4.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let r_s = v(rs_a) / 10u
let r_c = v(rc_a) / 10u
let line_mid = i(vtp_meter)
echo "gm_in = $&gm_in"
echo "gmbs_in = $&gmbs_in"
echo "gm_load = $&gm_load"
echo "gm_ctrl = $&gm_ctrl"
echo "gmbs_ctrl = $&gmbs_ctrl"
echo "r_s = $&r_s"
echo "r_c = $&r_c"
echo "line_mid = $&line_mid"
ac lin 1 20meg 20meg
let gain = abs(v(o1p) - v(o1n))
echo "gain_mid = $&gain"
alter vctrl dc = 1.70
op
let x = (i(vtp_meter) - i(vtn_meter)) / (i(vtp_meter) + i(vtn_meter))
echo "x_step = $&x"
.endc
.end
