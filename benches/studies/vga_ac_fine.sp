vga_ac_fine: the vga_ac bench with Vctrl stepped by 2 mV, for a law too steep for 10 mV steps
* A copy of benches/vga_ac.sp that differs only in its title, these lines and the step of the
* gain sweep. At 10 mV a law steeper than about 100 dB/V leaves fewer than 20 points in the central
* 20 dB, which the post script refuses. Keep the rest in step with benches/vga_ac.sp.
* The input sits at 1.65 V common mode with 1 V of differential AC, and each output carries the
* specification's 0.5 pF and the peak detector, as the loop wires them. An AC analysis at 20 MHz
* runs at every 2 mV of Vctrl from 1.2 to 2.1 V and echoes "gain VCTRL MAGNITUDE"; the post script
* fits the law to those lines. The bandwidth is taken at the Vctrl of the highest gain, and the
* supply current at both ends of the range.

vdd vdd 0 {vdd}
iref vdd iref 10u
vctrl vctrl 0 dc 1.65

* differential input at 1.65 V common mode
vcm_in in_cm 0 1.65
vinp inp in_cm dc 0 ac 0.5
vinn inn in_cm dc 0 ac -0.5

xvga inp inn outp outn outcm vctrl iref ibd ibi vdd 0 agc_vga
* the detector on the outputs, fed from the VGA's bias output ibd as in the loop; its hold nodes
* end on its own hold capacitors and discharge resistors, and the integrator's bias output ends at
* its level in the loop
xpeak outp outn outcm hp hn ref zp zn ibd vddp 0 agc_peak
* the detector draws from a supply of its own, so that the supply current is the VGA's alone
vddp vddp 0 {vdd}
vibi ibi 0 1.86
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Every point restarts from the nodesets below, so a tighter reltol keeps the points consistent
.option klu reltol=1e-5

* keep only what the figures need, because signoff caps a run's memory
.save v(outp) v(outn) i(vdd)

* The mean of the ss and fs operating points at Vctrl = 1.65 V. Without a start this close, every
* operating point of the VGA falls back to gmin stepping in HSPICE compatibility, about 4 s each.
.nodeset v(iref)=1.37 v(xvga.vcascn)=1.37 v(xvga.xbias.hu)=1.25 v(xvga.xbias.hm)=1.14 v(xvga.xbias.hl)=1.03
+ v(xvga.xbias.gh)=0.92 v(xvga.xbias.hrp_mid)=1.75 v(xvga.xbias.vbph)=2.19 v(xvga.xbias.vcasph)=1.30
+ v(outcm)=2.97 v(outn)=2.97 v(outp)=2.97 v(xvga.vgn)=0.92
+ v(xvga.ibc)=0.88 v(xvga.o1n)=1.65 v(xvga.o1p)=1.65 v(xvga.o2n)=1.65
+ v(xvga.o2p)=1.65 v(xvga.o3n)=1.65 v(xvga.o3p)=1.65 v(xvga.vcasc_ctrl)=1.14 v(xvga.vcasc_load)=1.25
+ v(xvga.vcascp)=1.30 v(xvga.vcm)=1.65 v(xvga.vtn)=0.90 v(xvga.vtp)=0.94 v(xvga.x1.cms)=1.65
+ v(xvga.x1.sa)=0.58 v(xvga.x1.sb)=0.58 v(xvga.x1.se)=0.58 v(xvga.x1.sl)=0.47 v(xvga.vpf)=2.09
+ v(xvga.x1.vpt)=2.13 v(xvga.x2.cms)=1.65 v(xvga.x2.sa)=0.58 v(xvga.x2.sb)=0.58 v(xvga.x2.se)=0.58
+ v(xvga.x2.sl)=0.47 v(xvga.x2.vpt)=2.13 v(xvga.x3.cms)=1.65 v(xvga.x3.sa)=0.58
+ v(xvga.x3.sb)=0.58 v(xvga.x3.se)=0.58 v(xvga.x3.sl)=0.47 v(xvga.x3.vpt)=2.13
+ v(xvga.xbias.lower_mid)=1.03 v(xvga.xbias.rp_mid)=1.75 v(xvga.xbias.vbp)=2.19
+ v(xvga.xctrl.da)=2.07 v(xvga.xctrl.db)=2.07 v(xvga.xctrl.rc_mid)=0.63 v(xvga.xctrl.sa)=0.63
+ v(xvga.xctrl.sb)=0.63 v(xvga.xout.sa)=0.56 v(xvga.xout.sb)=0.56 v(xvga.xout.tail)=0.55
+ v(ibd)=1.38 v(hp)=1.66 v(hn)=1.66 v(zp)=1.66 v(zn)=1.66 v(ref)=1.70 v(xpeak.sr)=1.66
+ v(xpeak.g)=0.91 v(xpeak.g2)=0.88 v(xpeak.vbp)=2.12 v(xpeak.vbp2)=2.24 v(xpeak.vcp)=1.81
+ v(xpeak.vcp2)=1.92

.control
set wr_singlescale

* gain at the carrier over the control range
let point = 1.2
let best = 0
let best_point = 1.2
while point < 2.1001
  alter vctrl dc = $&point
  ac lin 1 20meg 20meg
  let gain = abs(v(outp) - v(outn))
  echo "gain $&point $&gain"
  if gain > best
    let best = gain
    let best_point = point
  end
  let point = point + 0.002
  destroy all
end

* bandwidth at the highest gain
alter vctrl dc = $&best_point
ac dec 40 1meg 3g
let response = abs(v(outp) - v(outn))
meas ac response_1meg find response at=1meg
let relative = response / response_1meg
meas ac corner_hz when relative=0.70710678 fall=1
let bw_mhz = corner_hz / 1e6
echo "bw_mhz = $&bw_mhz"
echo "bw_vctrl_v = $&best_point"

* supply current at both ends
alter vctrl dc = 1.2
op
let idd_low_ma = -i(vdd) * 1e3
echo "idd_low_ma = $&idd_low_ma"
alter vctrl dc = 2.1
op
let idd_high_ma = -i(vdd) * 1e3
echo "idd_high_ma = $&idd_high_ma"
.endc
.end
