* agc_vga_stage excerpt of an extracted netlist: trim, trim reference and amplifier fingers
.subckt agc_vga_stage inp inn outp outn vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss
X2 xtrim_x1 vpt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X9 vdd vpt xtrim_x1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X12 xtrimref_x1 vcascp vpt vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X13 outn vcascp xtrim_x1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X45 vdd vpt xtrimref_x1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X55 xtrimref_x1 vpt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X65 xtrim_x2 vpt vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X97 xtrim_x2 vcascp outp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X87 xtrim_x1 vdd xtrim_x1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=4.64 ps=36.64 w=2 l=1
X99 se vcm vpt vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X131 vpt vcm se vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
Cw7 cms vpt 4.37638e-15
Cw62 outn vpt 3.9624e-16
.ends agc_vga_stage
