envelope_long: settled output of the closed loop at nine input levels over its 24 dB range
* The long form of the envelope bench, run outside sign-off with the project's runner: nine levels
* from 12.5 to 200 mV differential peak, a factor of sqrt(2) apart, 2.5 us each, so that each level
* can also be read 1 us after the 1.5 us of the short form.

.param fc=20e6
vdd vdd 0 {vdd}
iref vdd iref 10u

* carrier envelope, a side, and the two inputs in antiphase
venv env 0 pwl(0 0.00625 2.5u 0.00625 {2.5u + 10p} 0.00883883 5u 0.00883883 {5u + 10p} 0.0125 7.5u 0.0125 {7.5u + 10p} 0.0176777 10u 0.0176777 {10u + 10p} 0.025 12.5u 0.025 {12.5u + 10p} 0.0353553 15u 0.0353553 {15u + 10p} 0.05 17.5u 0.05 {17.5u + 10p} 0.0707107 20u 0.0707107 {20u + 10p} 0.1 22.5u 0.1 1 0.1)
bp inp 0 v = 1.65 + v(env) * sin(2 * pi * fc * time)
bn inn 0 v = 1.65 - v(env) * sin(2 * pi * fc * time)

xdut inp inn outp outn vctrl iref vdd 0 agc
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.ic v(vctrl)=1.93

.option klu
.save v(outp) v(outn) i(vdd)

* the VGA's operating point at Vctrl = 1.65 V, as in vga_ac
.nodeset v(iref)=1.37 v(xdut.xvga.vcascn)=1.37 v(xdut.xvga.xbias.hu)=1.25 v(xdut.xvga.xbias.hm)=1.14
+ v(xdut.xvga.xbias.hl)=1.03 v(xdut.xvga.xbias.gh)=0.92 v(xdut.xvga.xbias.hrp_mid)=1.75
+ v(xdut.xvga.xbias.vbph)=2.19 v(xdut.xvga.xbias.vcasph)=1.30 v(xdut.outcm)=2.79 v(outn)=2.79 v(outp)=2.79 v(xdut.xvga.vgn)=0.92
+ v(xdut.xvga.ibc)=0.88 v(xdut.xvga.o1n)=1.65
+ v(xdut.xvga.o1p)=1.65 v(xdut.xvga.o2n)=1.65 v(xdut.xvga.o2p)=1.65 v(xdut.xvga.o3n)=1.65
+ v(xdut.xvga.o3p)=1.65 v(xdut.xvga.vcasc_ctrl)=1.14 v(xdut.xvga.vcasc_load)=1.25
+ v(xdut.xvga.vcascp)=1.30 v(xdut.xvga.vcm)=1.65 v(xdut.xvga.vtn)=0.90 v(xdut.xvga.vtp)=0.94
+ v(xdut.xvga.x1.cms)=1.65 v(xdut.xvga.x1.sa)=0.58 v(xdut.xvga.x1.sb)=0.58 v(xdut.xvga.x1.se)=0.58
+ v(xdut.xvga.x1.sl)=0.47 v(xdut.xvga.vpf)=2.09 v(xdut.xvga.x1.vpt)=2.13 v(xdut.xvga.x2.cms)=1.65
+ v(xdut.xvga.x2.sa)=0.58 v(xdut.xvga.x2.sb)=0.58 v(xdut.xvga.x2.se)=0.58 v(xdut.xvga.x2.sl)=0.47
+ v(xdut.xvga.x2.vpt)=2.13 v(xdut.xvga.x3.cms)=1.65 v(xdut.xvga.x3.sa)=0.58
+ v(xdut.xvga.x3.sb)=0.58 v(xdut.xvga.x3.se)=0.58 v(xdut.xvga.x3.sl)=0.47
+ v(xdut.xvga.x3.vpt)=2.13 v(xdut.xvga.xbias.lower_mid)=1.03
+ v(xdut.xvga.xbias.rp_mid)=1.75 v(xdut.xvga.xbias.vbp)=2.19 v(xdut.xvga.xctrl.da)=2.07
+ v(xdut.xvga.xctrl.db)=2.07 v(xdut.xvga.xctrl.rc_mid)=0.63 v(xdut.xvga.xctrl.sa)=0.63
+ v(xdut.xvga.xctrl.sb)=0.63 v(xdut.xvga.xout.sa)=0.56 v(xdut.xvga.xout.sb)=0.56
+ v(xdut.xvga.xout.tail)=0.51


* the detector's and the integrator's nets, mean of ss and fs with Vctrl at 1.84 V; without them
* the first operating point of each run falls back to gmin stepping, about 16 s
.nodeset v(xdut.ibd)=1.38 v(xdut.ibi)=1.86 v(xdut.hn)=1.51 v(xdut.hp)=1.51 v(xdut.ref)=1.55
+ v(xdut.xint.d1)=2.97 v(xdut.xint.d2)=2.64 v(xdut.xint.d3)=1.65 v(xdut.xint.d4)=1.32
+ v(xdut.xint.d5)=0.99 v(xdut.xint.d6)=0.66 v(xdut.xint.d7)=0.33 v(xdut.xint.drn)=2.03
+ v(xdut.xint.drp)=2.03 v(xdut.xint.g)=0.97 v(xdut.xint.gl)=1.98
+ v(xdut.xint.rp_mid)=1.97 v(xdut.xint.san)=0.50 v(xdut.xint.sap)=0.50 v(xdut.xint.sbn)=0.53
+ v(xdut.xint.sbp)=0.53 v(xdut.xint.sc)=1.10 v(xdut.xint.tailn)=0.41 v(xdut.xint.tailp)=0.41
+ v(xdut.xint.vbp)=2.12 v(xdut.xint.vcp)=1.81 v(xdut.xint.vh)=2.31 v(xdut.xpeak.g)=0.91
+ v(xdut.xpeak.g2)=0.88 v(xdut.xpeak.rp2_mid)=2.08 v(xdut.xpeak.rp_mid)=1.97 v(xdut.xpeak.rr_1)=1.54
+ v(xdut.xpeak.rr_2)=1.53 v(xdut.xpeak.rr_3)=1.52 v(xdut.xpeak.sr)=1.51 v(xdut.xpeak.vbp)=2.12
+ v(xdut.xpeak.vbp2)=2.24 v(xdut.xpeak.vcp)=1.81 v(xdut.xpeak.vcp2)=1.92 v(xdut.zn)=1.51
+ v(xdut.zp)=1.51
.control
tran 1n 22.5u 0 1n
linearize
wrdata envelope.dat v(outp) v(outn) i(vdd)
echo "carrier 20e6"
echo "level in1 0 2.5e-06 0.0125"
echo "level in2 2.5e-06 5e-06 0.0176777"
echo "level in3 5e-06 7.5e-06 0.025"
echo "level in4 7.5e-06 1e-05 0.0353553"
echo "level in5 1e-05 1.25e-05 0.05"
echo "level in6 1.25e-05 1.5e-05 0.0707107"
echo "level in7 1.5e-05 1.75e-05 0.1"
echo "level in8 1.75e-05 2e-05 0.141421"
echo "level in9 2e-05 2.25e-05 0.2"
.endc
.end
