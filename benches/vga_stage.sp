vga_stage: gain law of one VGA stage driven by the control generator, loaded as in the chain
* The bias block takes 10 uA and feeds the control generator and three stages, so the tail lines
* carry the load of the whole VGA. Stage 1 is measured; stage 2 loads it and stage 3 loads stage 2.
* Vctrl is swept from rail to rail in 10 mV steps twice, with the input 0.5 mV either side of zero,
* which gives the low-frequency gain at every step. An AC run at the 20 MHz carrier at nine values
* of Vctrl gives the roll-off, which the post script interpolates. Stage 1 and the control generator
* have supplies of their own so their currents can be read.

vdd vdd 0 {vdd}
vdd_stage vdd_stage 0 {vdd}
vdd_ctrl vdd_ctrl 0 {vdd}
iref vdd iref 10u
xbias iref vcascp vcm ib1 ib2 ib3 ibc vdd 0 agc_bias

* control generator, its line currents read by vtp_meter and vtn_meter
vctrl vctrl 0 dc 1.65
xctrl vctrl vcm ctrl_tp ctrl_tn ibc iref vcascp vdd_ctrl 0 agc_vga_ctrl
vtp_meter ctrl_tp vtp 0
vtn_meter ctrl_tn vtn 0

* differential input at 1.65 V common mode
vcm_in in_cm 0 1.65
vinp inp in_cm dc 0 ac 0.5
vinn inn in_cm dc 0 ac -0.5

x1 inp inn o1p o1n vtp vtn ib1 vcm iref vcascp vdd_stage 0 agc_vga_stage
x2 o1p o1n o2p o2n vtp vtn ib2 vcm iref vcascp vdd 0 agc_vga_stage
x3 o2p o2n o3p o3n vtp vtn ib3 vcm iref vcascp vdd 0 agc_vga_stage

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* low-frequency sweeps, input 0.5 mV above and below zero
alter vinp dc = 0.25m
alter vinn dc = -0.25m
dc vctrl 0 3.3 0.01
let up = v(o1p) - v(o1n)
alter vinp dc = -0.25m
alter vinn dc = 0.25m
dc vctrl 0 3.3 0.01
let down = v(o1p) - v(o1n)
let gain_lf = dc1.up - down
let gain_lf = gain_lf / 1m
let itp = dc1.i(vtp_meter)
let itn = dc1.i(vtn_meter)
let idd_stage = -dc1.i(vdd_stage)
let idd_ctrl = -dc1.i(vdd_ctrl)
let cm = dc1.v(o1p)
let vc = dc1.v(vctrl)
wrdata vga_stage_sweep.txt gain_lf itp itn idd_stage idd_ctrl cm

* roll-off at the carrier
alter vinp dc = 0
alter vinn dc = 0
foreach point 0 1.2 1.35 1.5 1.65 1.8 1.95 2.1 3.3
  alter vctrl dc = $point
  ac lin 1 20meg 20meg
  let gain_ac = abs(v(o1p) - v(o1n))
  echo "carrier $point $&gain_ac"
end
.endc
.end
