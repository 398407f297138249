* agc_vga_stage as the schematic netlist holds it, with one of its cells
.subckt agc_vga_stage inp inn outp outn vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss
xinput outn outp inp inn sa sb vss diff_pair_split
xrs sa sb sa sb vss resistor_array_w
xload outn outp outn outp sl vss diff_pair_s

* input tails, both in one common-centroid source on vtp
xtail vtp sa sb vcascn vss current_source_n4d_w

* load tail on vtn
* The load pair's common source sits lowest when I0(1-x) is largest, so the load tail runs at half
* the input tails' current density on the lower cascode bias vcasc_load, as the line's reference does.
xtaill vtn sl vcasc_load vss current_source_n16_w

* PMOS loads: the fixed part on vpf, the copy of the tail sum, and the trim part on vpt
xfixed vpf outn outp vcascp vdd current_source_p4d_w
xtrim vpt outn outp vcascp vdd current_source_p2d_s
xtrimref vpt vpt vcascp vdd current_source_p2_t

* common-mode feedback, its tail on the bias block's NMOS line vgn
xsense outp cms outn cms vss resistor_array_n
xamp vdd vpt cms vcm se vss diff_pair_s
xamptail vgn se vcascn vss current_source_n4_w
.ends agc_vga_stage

.subckt current_source_p2_t vg out vcasc vdd
Xma1_1 x1 vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xma1_2 x1 vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xma2_1 x1 vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xma2_2 x1 vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xdm1 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xdm2 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xca1_1 out vcasc x1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xca1_2 out vcasc x1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xca2_1 out vcasc x1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xca2_2 out vcasc x1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xdc1 x1 vdd x1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
Xdc2 x1 vdd x1 vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
.ends current_source_p2_t

