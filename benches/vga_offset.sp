vga_offset: input-referred offset of the whole VGA at the highest gain of its control range
* With Vctrl at 2.1 V, a secant search moves the differential input until the differential output
* is under 10 uV, and prints the input that nulls it with its sign reversed. The input sits at
* 1.65 V common mode, as in vga_ac. Without mismatch the offset is zero.

vdd vdd 0 {vdd}
iref vdd iref 10u
vctrl vctrl 0 dc 2.1

* differential input at 1.65 V common mode
vcm_in in_cm 0 1.65
vinp inp in_cm dc 0
vinn inn in_cm dc 0

xvga inp inn outp outn outcm vctrl iref ibd ibi vdd 0 agc_vga
* the detector's and the integrator's bias outputs end at their levels in the loop
vibd ibd 0 1.38
vibi ibi 0 1.86
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* Every point restarts from the nodesets below, so a tighter reltol keeps the points consistent
.option klu reltol=1e-5
.save v(outp) v(outn)

* the same start as vga_ac, so that each operating point converges without gmin stepping
.nodeset v(iref)=1.37 v(xvga.vcascn)=1.37 v(xvga.xbias.hu)=1.25 v(xvga.xbias.hm)=1.14 v(xvga.xbias.hl)=1.03
+ v(xvga.xbias.gh)=0.92 v(xvga.xbias.hrp_mid)=1.75 v(xvga.xbias.vbph)=2.19 v(xvga.xbias.vcasph)=1.30
+ v(outcm)=2.79 v(outn)=2.79 v(outp)=2.79 v(xvga.vgn)=0.92
+ v(xvga.ibc)=0.88 v(xvga.o1n)=1.65 v(xvga.o1p)=1.65 v(xvga.o2n)=1.65
+ v(xvga.o2p)=1.65 v(xvga.o3n)=1.65 v(xvga.o3p)=1.65 v(xvga.vcasc_ctrl)=1.14 v(xvga.vcasc_load)=1.25
+ v(xvga.vcascp)=1.30 v(xvga.vcm)=1.65 v(xvga.vtn)=0.90 v(xvga.vtp)=0.94 v(xvga.x1.cms)=1.65
+ v(xvga.x1.sa)=0.58 v(xvga.x1.sb)=0.58 v(xvga.x1.se)=0.58 v(xvga.x1.sl)=0.47 v(xvga.vpf)=2.09
+ v(xvga.x1.vpt)=2.13 v(xvga.x2.cms)=1.65 v(xvga.x2.sa)=0.58 v(xvga.x2.sb)=0.58 v(xvga.x2.se)=0.58
+ v(xvga.x2.sl)=0.47 v(xvga.x2.vpt)=2.13 v(xvga.x3.cms)=1.65 v(xvga.x3.sa)=0.58
+ v(xvga.x3.sb)=0.58 v(xvga.x3.se)=0.58 v(xvga.x3.sl)=0.47 v(xvga.x3.vpt)=2.13
+ v(xvga.xbias.lower_mid)=1.03 v(xvga.xbias.rp_mid)=1.75 v(xvga.xbias.vbp)=2.19
+ v(xvga.xctrl.da)=2.07 v(xvga.xctrl.db)=2.07 v(xvga.xctrl.rc_mid)=0.63 v(xvga.xctrl.sa)=0.63
+ v(xvga.xctrl.sb)=0.63 v(xvga.xout.sa)=0.56 v(xvga.xout.sb)=0.56 v(xvga.xout.tail)=0.51

.control
* Every vector is made before the first analysis, so it lives in the const plot and every later
* plot reaches it; a vector first made after an analysis is lost with that analysis's plot.
let previous_in = 0
let previous_out = 0
let input = 1m
let output = 0
let half = 0
let next = 0
let converged = 0

* first point at zero input
op
let previous_out = v(outp) - v(outn)

* secant steps on the input
repeat 12
  let half = input / 2
  alter vinp dc = $&half
  let half = -input / 2
  alter vinn dc = $&half
  op
  let output = v(outp) - v(outn)
  if abs(output) < 10u
    let converged = 1
    break
  end
  let next = input - output * (input - previous_in) / (output - previous_out)
  let previous_in = input
  let previous_out = output
  let input = next
end

* only a converged search prints the figure
if converged > 0
  let offset_mv = -input * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "vga_offset: the secant search did not null the output"
end
.endc
.end
