rc_dc: resistance of the control generator's R_C at each value of the sweep
* R_C is four res_high_po segments of W = 0.69 um, each given L as Magic extracts it (the drawn
* length plus 0.16 um). The two sections are in series, and each holds its two segments in series
* or, with the parallel join, in parallel. Every chain sits at 0.63 V, the level of the pair's sources,
* with 10 mV across it, so each segment's voltage terms stay near their values at rest. The built
* cell resistor_array_s, wired as in agc_vga_ctrl, stands beside the chains as a check of the 5 um one.

* one chain per drawn length: 5, 3.75, 2.5, 1.25 and 0.5 um
.subckt chain top bottom length=5.16
x1 top n1 0 sky130_fd_pr__res_high_po_0p69 L={length}
x2 n1 n2 0 sky130_fd_pr__res_high_po_0p69 L={length}
x3 n2 n3 0 sky130_fd_pr__res_high_po_0p69 L={length}
x4 n3 bottom 0 sky130_fd_pr__res_high_po_0p69 L={length}
.ends chain

* the parallel join at 2.5 and 0.5 um
.subckt halves top bottom length=5.16
x1 top middle 0 sky130_fd_pr__res_high_po_0p69 L={length}
x2 top middle 0 sky130_fd_pr__res_high_po_0p69 L={length}
x3 middle bottom 0 sky130_fd_pr__res_high_po_0p69 L={length}
x4 middle bottom 0 sky130_fd_pr__res_high_po_0p69 L={length}
.ends halves

vbottom bottom 0 0.63
vtop top 0 0.64
vs5p00 top t5p00 0
vs3p75 top t3p75 0
vs2p50 top t2p50 0
vs1p25 top t1p25 0
vs0p50 top t0p50 0
vs2p50_parallel top t2p50_parallel 0
vs0p50_parallel top t0p50_parallel 0
vscell top tcell 0
xr5p00 t5p00 bottom chain length=5.16
xr3p75 t3p75 bottom chain length=3.91
xr2p50 t2p50 bottom chain length=2.66
xr1p25 t1p25 bottom chain length=1.41
xr0p50 t0p50 bottom chain length=0.66
xr2p50_parallel t2p50_parallel bottom halves length=2.66
xr0p50_parallel t0p50_parallel bottom halves length=0.66
xrcell tcell rc_mid rc_mid bottom 0 resistor_array_s

.control
op
let r_5p00_kohm = 0.01 / i(vs5p00) / 1e3
let r_3p75_kohm = 0.01 / i(vs3p75) / 1e3
let r_2p50_kohm = 0.01 / i(vs2p50) / 1e3
let r_1p25_kohm = 0.01 / i(vs1p25) / 1e3
let r_0p50_kohm = 0.01 / i(vs0p50) / 1e3
let r_2p50_parallel_kohm = 0.01 / i(vs2p50_parallel) / 1e3
let r_0p50_parallel_kohm = 0.01 / i(vs0p50_parallel) / 1e3
let r_cell_kohm = 0.01 / i(vscell) / 1e3
echo "r_5p00_kohm = $&r_5p00_kohm"
echo "r_3p75_kohm = $&r_3p75_kohm"
echo "r_2p50_kohm = $&r_2p50_kohm"
echo "r_1p25_kohm = $&r_1p25_kohm"
echo "r_0p50_kohm = $&r_0p50_kohm"
echo "r_2p50_parallel_kohm = $&r_2p50_parallel_kohm"
echo "r_0p50_parallel_kohm = $&r_0p50_parallel_kohm"
echo "r_cell_kohm = $&r_cell_kohm"
.endc
.end
