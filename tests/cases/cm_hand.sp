cm_hand: small-signal figures of the stage's common-mode loop for a hand estimate of its crossing
* The cm_loop bench's circuit at Vctrl on the high rail, with the loop opened for AC by a large
* inductor from the amplifier's output to the trim gates and a large capacitor that holds the gates.
* The operating point gives the gm of the amplifier's vcm side, of the trim reference and of one
* side of the trim source; a common-mode current of 1 A into both outputs then gives each output's
* capacitance at 10 MHz.
.include stage_open.spice

vdd vdd 0 3.3
iref vdd iref 10u
xbias iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ibc ibd ibi vdd 0 agc_bias
vibd ibd 0 1.38
vibi ibi 0 1.86
vctrl vctrl 0 dc 3.3
xctrl vctrl vcm vtp vtn vtp vtn vpf ibc vcasc_ctrl vcascn vcasc_load vcascp vdd 0 agc_vga_ctrl
vcm_in inp 0 1.65
vinn inn inp 0

x1 inp inn o1p o1n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 pt_drive pt_gate agc_vga_stage_open
lbreak pt_gate pt_drive 1k
cbreak pt_gate 0 1
x2 o1p o1n o2p o2n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage
iinp 0 o1p dc 0 ac 1
iinn 0 o1n dc 0 ac 1

.nodeset v(ibc)=0.88 v(vpf)=2.09 v(iref)=1.37 v(vcascn)=1.37 v(vgn)=0.92
+ v(o1n)=1.65 v(o1p)=1.65 v(o2n)=1.65 v(o2p)=1.65 v(pt_drive)=2.13 v(pt_gate)=2.13
+ v(vcasc_ctrl)=1.14 v(vcasc_load)=1.25 v(vcascp)=1.30 v(vcm)=1.65 v(vtn)=0.90 v(vtp)=0.94

.control
op

* amplifier, the side whose drain is vpt
let gm_amp = @m.x1.xamp.xb1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.x1.xamp.xb2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_amp = gm_amp + @m.x1.xamp.xb3.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.x1.xamp.xb4.msky130_fd_pr__nfet_g5v0d10v5[gm]

* trim reference, its four mirror fingers
let gm_ref = @m.x1.xtrimref.xma1_1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.x1.xtrimref.xma1_2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_ref = gm_ref + @m.x1.xtrimref.xma2_1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.x1.xtrimref.xma2_2.msky130_fd_pr__pfet_g5v0d10v5[gm]

* trim source, the four mirror fingers of output a
let gm_trim = @m.x1.xtrim.xma1_1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.x1.xtrim.xma1_2.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_trim = gm_trim + @m.x1.xtrim.xma4_1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.x1.xtrim.xma4_2.msky130_fd_pr__pfet_g5v0d10v5[gm]
echo "gm_amp = $&gm_amp"
echo "gm_ref = $&gm_ref"
echo "gm_trim = $&gm_trim"

* output capacitance
ac lin 1 10meg 10meg
let c_out = imag(1 / v(o1p)) / (2 * pi * 10meg)
let c_outn = imag(1 / v(o1n)) / (2 * pi * 10meg)
echo "c_out = $&c_out"
echo "c_outn = $&c_outn"
.endc
.end
