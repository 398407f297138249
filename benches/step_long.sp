step_long: settling of the closed loop after input steps of k = 1, 3 and 30 and back, at tt
* The long form of the step bench, run outside sign-off with the project's runner. From 10 mV a
* side the input steps up by k = 1 and back (k = -0.5), up by k = 3 and back (k = -0.75), then from
* 4.5 mV a side up by k = 30 to 139.5 mV and back (k = -0.968), 2 us a phase. Every step falls on
* a zero crossing of the 20 MHz carrier. Vctrl starts at 1.84 V, near where 10 mV settles at tt.

.param fc=20e6
vdd vdd 0 {vdd}
iref vdd iref 10u

* carrier envelope, a side, and the two inputs in antiphase
venv env 0 pwl(0 0.01 2u 0.01
+ {2u + 10p} 0.02 4u 0.02
+ {4u + 10p} 0.01 6u 0.01
+ {6u + 10p} 0.04 8u 0.04
+ {8u + 10p} 0.01 10u 0.01
+ {10u + 10p} 0.0045 12u 0.0045
+ {12u + 10p} 0.1395 14u 0.1395
+ {14u + 10p} 0.0045 1 0.0045)
bp inp 0 v = 1.65 + v(env) * sin(2 * pi * fc * time)
bn inn 0 v = 1.65 - v(env) * sin(2 * pi * fc * time)

xdut inp inn outp outn vctrl iref vdd 0 agc
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.ic v(vctrl)=1.84

.option klu
.save v(outp) v(outn) v(vctrl)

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
tran 1n 16u 0 1n
linearize
wrdata step_long.dat v(outp) v(outn) v(vctrl)
echo "carrier 20e6"
echo "level base 0 2e-06 0.01"
echo "level up1 2e-06 4e-06 0.02"
echo "level down0p5 4e-06 6e-06 0.01"
echo "level up3 6e-06 8e-06 0.04"
echo "level down0p75 8e-06 1e-05 0.01"
echo "level base30 1e-05 1.2e-05 0.0045"
echo "level up30 1.2e-05 1.4e-05 0.1395"
echo "level down0p968 1.4e-05 1.6e-05 0.0045"
.endc
.end
