vga_stage: gain law of one VGA stage driven by the control generator, loaded as in the chain
* The bias block feeds the control generator and three stages, so the tail lines carry the load of
* the whole VGA. Stage 1 is measured, stage 2 loads it and stage 3 loads stage 2.

* supplies, stage 1 and the control generator on their own for their currents
vdd vdd 0 {vdd}
vdd_stage vdd_stage 0 {vdd}
vdd_ctrl vdd_ctrl 0 {vdd}
iref vdd iref 10u
xbias iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ibc ibd ibi vdd 0 agc_bias
* the detector's and the integrator's bias outputs end at their levels in the loop
vibd ibd 0 1.38
vibi ibi 0 1.86

* control generator, its line currents read by vtp_meter and vtn_meter on their way to the lines'
* references, which the generator holds as in the VGA
vctrl vctrl 0 dc 1.65
xctrl vctrl vcm ctrl_tp ctrl_tn vtp vtn vpf ibc vcasc_ctrl vcascn vcasc_load vcascp vdd_ctrl 0 agc_vga_ctrl
vtp_meter ctrl_tp vtp 0
vtn_meter ctrl_tn vtn 0

* differential input at 1.65 V common mode
vcm_in in_cm 0 1.65
vinp inp in_cm dc 0 ac 0.5
vinn inn in_cm dc 0 ac -0.5

x1 inp inn o1p o1n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd_stage 0 agc_vga_stage
x2 o1p o1n o2p o2n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage
x3 o2p o2n o3p o3n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage

* operating point at Vctrl = 1.65 V, mean of ss and fs
* In HSPICE compatibility every operating point starts again from these values, not from the last
* point. Without them each point falls back to gmin stepping and takes seconds.
.nodeset v(ctrl_tn)=0.90 v(ctrl_tp)=0.94 v(vgn)=0.92 v(ibc)=0.88 v(vpf)=2.09
+ v(iref)=1.37 v(vcascn)=1.37 v(xbias.hu)=1.25 v(xbias.hm)=1.14 v(xbias.hl)=1.03
+ v(xbias.gh)=0.92 v(xbias.hrp_mid)=1.75 v(xbias.vbph)=2.19 v(xbias.vcasph)=1.30
+ v(o1n)=1.65 v(o1p)=1.65 v(o2n)=1.65 v(o2p)=1.65 v(o3n)=1.65 v(o3p)=1.65
+ v(vcasc_ctrl)=1.14 v(vcasc_load)=1.25 v(vcascp)=1.30 v(vcm)=1.65 v(vtn)=0.90 v(vtp)=0.94
+ v(x1.cms)=1.65 v(x1.sa)=0.58 v(x1.sb)=0.58 v(x1.se)=0.58 v(x1.sl)=0.47
+ v(x1.vpt)=2.13 v(x2.cms)=1.65 v(x2.sa)=0.58 v(x2.sb)=0.58 v(x2.se)=0.58 v(x2.sl)=0.47
+ v(x2.vpt)=2.13 v(x3.cms)=1.65 v(x3.sa)=0.58 v(x3.sb)=0.58 v(x3.se)=0.58
+ v(x3.sl)=0.47 v(x3.vpt)=2.13 v(xbias.lower_mid)=1.03
+ v(xbias.rp_mid)=1.75 v(xbias.vbp)=2.19 v(xctrl.da)=2.07 v(xctrl.db)=2.07 v(xctrl.rc_mid)=0.63
+ v(xctrl.sa)=0.63 v(xctrl.sb)=0.63

* KLU halves the time per point against the default solver. Because every point starts from the
* nodesets, the default reltol leaves the gain up to 0.012 dB and x up to 0.0006 from their settled
* values, so reltol is tightened. keepopinfo keeps the operating point of each ac for the table.
.option keepopinfo klu reltol=1e-5
.save v(o1p) v(o1n) i(vtp_meter) i(vtn_meter) i(vdd_stage) i(vdd_ctrl)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* table plot, one row per point
setplot new
set table = $curplot

* Vctrl at both rails and every 10 mV from 1.2 to 2.1 V
let control = 1.19 + 0.01 * vector(93)
let control[0] = 0
let control[92] = @vdd[dc]

* columns
let gain = 0 * control
let itp = 0 * control
let itn = 0 * control
let idd_stage = 0 * control
let idd_ctrl = 0 * control
let cm = 0 * control

* run every point, from the low rail up
let index = 0
while index < 93
  let volts = control[index]
  alter vctrl dc = $&volts
  ac lin 1 20meg 20meg
  set carrier = $curplot

  * keepopinfo puts the operating point in the plot made just before the ac one
  setplot previous
  set operating = $curplot
  setplot $table

  * fill the row
  let gain[index] = abs({$carrier}.v(o1p) - {$carrier}.v(o1n))
  let itp[index] = {$operating}.i(vtp_meter)
  let itn[index] = {$operating}.i(vtn_meter)
  let idd_stage[index] = -{$operating}.i(vdd_stage)
  let idd_ctrl[index] = -{$operating}.i(vdd_ctrl)
  let cm[index] = ({$operating}.v(o1p) + {$operating}.v(o1n)) / 2
  let index = index + 1
end

* write the table
setscale control
wrdata vga_stage_sweep.txt gain itp itn idd_stage idd_ctrl cm
.endc
.end
