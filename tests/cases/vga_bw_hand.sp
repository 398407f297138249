vga_bw_hand: output pole of the VGA against its load resistance and capacitance, for a hand check
* Two copies of the output stage, driven from ideal sources at 1.65 V, one with the 0.5 pF of the
* specification on each output and one bare, and the whole VGA at Vctrl = 2.1 V with 0.5 pF.
* Each output stage has a supply of its own, which feeds its loads alone, so its current gives R_L.

vdd vdd 0 3.3
vdd_loaded vdd_loaded 0 3.3
vdd_bare vdd_bare 0 3.3
iref vdd iref 10u
vctrl vctrl 0 dc 2.1

* differential input at 1.65 V common mode
vcm_in in_cm 0 1.65
vinp inp in_cm dc 0 ac 0.5
vinn inn in_cm dc 0 ac -0.5

* output stage alone, loaded and bare
xloaded inp inn lp ln lcm vdd_loaded 0 agc_vga_out
cloadedp lp 0 0.5p
cloadedn ln 0 0.5p
xbare inp inn bp bn bcm vdd_bare 0 agc_vga_out

* whole VGA
xvga inp inn outp outn outcm vctrl iref ibd ibi vdd 0 agc_vga
* the detector's and the integrator's bias outputs end at their levels in the loop
vibd ibd 0 1.38
vibi ibi 0 1.86
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* the start of vga_ac
.nodeset v(iref)=1.35 v(outcm)=2.80 v(outn)=2.80 v(outp)=2.80 v(xvga.vgn)=0.92
+ v(xvga.ibc)=0.88 v(xvga.o1n)=1.64 v(xvga.o1p)=1.64
+ v(xvga.o2n)=1.64 v(xvga.o2p)=1.64 v(xvga.o3n)=1.64 v(xvga.o3p)=1.64 v(xvga.vcascp)=1.30
+ v(xvga.vcm)=1.65 v(xvga.vtn)=0.94 v(xvga.vtp)=0.94 v(xvga.x1.cms)=1.64 v(xvga.x1.sa)=0.58
+ v(xvga.x1.sb)=0.58 v(xvga.x1.se)=0.58 v(xvga.x1.sl)=0.46 v(xvga.vpf)=2.10 v(xvga.x1.vpt)=2.12
+ v(xvga.x2.cms)=1.64 v(xvga.x2.sa)=0.57 v(xvga.x2.sb)=0.57 v(xvga.x2.se)=0.58 v(xvga.x2.sl)=0.46
+ v(xvga.x2.vpt)=2.12 v(xvga.x3.cms)=1.64 v(xvga.x3.sa)=0.57 v(xvga.x3.sb)=0.57
+ v(xvga.x3.se)=0.58 v(xvga.x3.sl)=0.46 v(xvga.x3.vpt)=2.12
+ v(xvga.xbias.rp_mid)=1.75 v(xvga.xbias.vbp)=2.19 v(xvga.xctrl.da)=2.07 v(xvga.xctrl.db)=2.07 v(xvga.xctrl.rc_mid)=0.63
+ v(xvga.xctrl.sa)=0.63 v(xvga.xctrl.sb)=0.63 v(xvga.xout.sa)=0.55 v(xvga.xout.sb)=0.55 v(xvga.xout.tail)=0.50

.control
op
let load_ohm = (3.3 - v(lp)) / (-i(vdd_loaded) / 2)
echo "load_ohm = $&load_ohm"

ac dec 40 1meg 30g
let loaded = abs(v(lp) - v(ln))
let bare = abs(v(bp) - v(bn))
let whole = abs(v(outp) - v(outn))
meas ac loaded_lf find loaded at=1meg
meas ac bare_lf find bare at=1meg
meas ac whole_lf find whole at=1meg
let loaded_rel = loaded / loaded_lf
let bare_rel = bare / bare_lf
let whole_rel = whole / whole_lf
meas ac loaded_hz when loaded_rel=0.70710678 fall=1
meas ac bare_hz when bare_rel=0.70710678 fall=1
meas ac whole_hz when whole_rel=0.70710678 fall=1
.endc
.end
