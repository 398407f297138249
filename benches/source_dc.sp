source_dc: output currents of every current source against a reference unit of its own finger
* Each source's gate line comes from one unit of its own finger built from kit devices: two mirror
* fingers under two cascode fingers, with the line on the cascodes' drains, as a source of one
* output does it with out tied to vg. The reference carries the current of one unit in the loop at
* Vctrl = vcm, and the cascode line sits as far from the gate line as the loop puts it at tt. Each
* output is held through a 0 V meter and swept over the levels that it takes in the loop over the
* control range at tt, ss and ff, with some margin, counted from the source's rail. Every meter reads
* a positive current. The post script divides each output by its unit count times the reference.

vsupply vdd 0 {vdd}
vsweep sweep 0 dc 0

* current_source_n4_w: a stage's common-mode amplifier tail on vgn, 9.6 uA a unit, cascode line
* 0.42 V above, output 0.55 to 0.75 V (it is also the reference of the detector's line g2)
iref_n4_w vdd rin_n4_w 9.6u
vref_n4_w rin_n4_w g_n4_w 0
xm1_n4_w rx_n4_w g_n4_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xm2_n4_w rx_n4_w g_n4_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc1_n4_w g_n4_w c_n4_w rx_n4_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n4_w g_n4_w c_n4_w rx_n4_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n4_w c_n4_w g_n4_w dc 0.42
bhold_n4_w hold_n4_w 0 v = 0.55 + 0.2 * v(sweep)
vout_n4_w hold_n4_w out_n4_w 0
xn4_w g_n4_w out_n4_w c_n4_w 0 current_source_n4_w

* current_source_n4d_w: a stage's input tails on vtp, 13.6 uA a unit, 0.40 V, outputs 0.5 to 0.8 V
iref_n4d_w vdd rin_n4d_w 13.6u
vref_n4d_w rin_n4d_w g_n4d_w 0
xm1_n4d_w rx_n4d_w g_n4d_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xm2_n4d_w rx_n4d_w g_n4d_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc1_n4d_w g_n4d_w c_n4d_w rx_n4d_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n4d_w g_n4d_w c_n4d_w rx_n4d_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n4d_w c_n4d_w g_n4d_w dc 0.40
bhold_n4d_w hold_n4d_w 0 v = 0.5 + 0.3 * v(sweep)
vouta_n4d_w hold_n4d_w outa_n4d_w 0
voutb_n4d_w hold_n4d_w outb_n4d_w 0
xn4d_w g_n4d_w outa_n4d_w outb_n4d_w c_n4d_w 0 current_source_n4d_w

* current_source_n8d_w: the detector's zero-signal sinks on g2, 5 uA a unit, 0.50 V, 1.4 to 1.6 V
iref_n8d_w vdd rin_n8d_w 5u
vref_n8d_w rin_n8d_w g_n8d_w 0
xm1_n8d_w rx_n8d_w g_n8d_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xm2_n8d_w rx_n8d_w g_n8d_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc1_n8d_w g_n8d_w c_n8d_w rx_n8d_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n8d_w g_n8d_w c_n8d_w rx_n8d_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n8d_w c_n8d_w g_n8d_w dc 0.50
bhold_n8d_w hold_n8d_w 0 v = 1.4 + 0.2 * v(sweep)
vouta_n8d_w hold_n8d_w outa_n8d_w 0
voutb_n8d_w hold_n8d_w outb_n8d_w 0
xn8d_w g_n8d_w outa_n8d_w outb_n8d_w c_n8d_w 0 current_source_n8d_w

* current_source_n9_w: the reference of vtp, its output held where the line sits, 13.6 uA a unit,
* 0.40 V, 0.75 to 1.0 V
iref_n9_w vdd rin_n9_w 13.6u
vref_n9_w rin_n9_w g_n9_w 0
xm1_n9_w rx_n9_w g_n9_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xm2_n9_w rx_n9_w g_n9_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc1_n9_w g_n9_w c_n9_w rx_n9_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n9_w g_n9_w c_n9_w rx_n9_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n9_w c_n9_w g_n9_w dc 0.40
bhold_n9_w hold_n9_w 0 v = 0.75 + 0.25 * v(sweep)
vout_n9_w hold_n9_w out_n9_w 0
xn9_w g_n9_w out_n9_w c_n9_w 0 current_source_n9_w

* current_source_n16_w: a stage's load tail on vtn, 6.8 uA a unit, 0.34 V, 0.4 to 0.75 V
iref_n16_w vdd rin_n16_w 6.8u
vref_n16_w rin_n16_w g_n16_w 0
xm1_n16_w rx_n16_w g_n16_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xm2_n16_w rx_n16_w g_n16_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc1_n16_w g_n16_w c_n16_w rx_n16_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n16_w g_n16_w c_n16_w rx_n16_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n16_w c_n16_w g_n16_w dc 0.34
bhold_n16_w hold_n16_w 0 v = 0.4 + 0.35 * v(sweep)
vout_n16_w hold_n16_w out_n16_w 0
xn16_w g_n16_w out_n16_w c_n16_w 0 current_source_n16_w

* current_source_n18_w: the reference of vtn, 6.8 uA a unit, 0.34 V, 0.7 to 0.95 V
iref_n18_w vdd rin_n18_w 6.8u
vref_n18_w rin_n18_w g_n18_w 0
xm1_n18_w rx_n18_w g_n18_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xm2_n18_w rx_n18_w g_n18_w 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc1_n18_w g_n18_w c_n18_w rx_n18_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n18_w g_n18_w c_n18_w rx_n18_w 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n18_w c_n18_w g_n18_w dc 0.34
bhold_n18_w hold_n18_w 0 v = 0.7 + 0.25 * v(sweep)
vout_n18_w hold_n18_w out_n18_w 0
xn18_w g_n18_w out_n18_w c_n18_w 0 current_source_n18_w

* current_source_n2_c: the copy of vtp into vpf, 12.5 uA a unit, 0.40 V, 1.95 to 2.15 V
iref_n2_c vdd rin_n2_c 12.5u
vref_n2_c rin_n2_c g_n2_c 0
xm1_n2_c rx_n2_c g_n2_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xm2_n2_c rx_n2_c g_n2_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xc1_n2_c g_n2_c c_n2_c rx_n2_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xc2_n2_c g_n2_c c_n2_c rx_n2_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
vshift_n2_c c_n2_c g_n2_c dc 0.40
bhold_n2_c hold_n2_c 0 v = 1.95 + 0.2 * v(sweep)
vout_n2_c hold_n2_c out_n2_c 0
xn2_c g_n2_c out_n2_c c_n2_c 0 current_source_n2_c

* current_source_n4_c: the copy of vtn into vpf, 6.25 uA a unit, 0.34 V, 1.95 to 2.15 V
iref_n4_c vdd rin_n4_c 6.25u
vref_n4_c rin_n4_c g_n4_c 0
xm1_n4_c rx_n4_c g_n4_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xm2_n4_c rx_n4_c g_n4_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xc1_n4_c g_n4_c c_n4_c rx_n4_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xc2_n4_c g_n4_c c_n4_c rx_n4_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
vshift_n4_c c_n4_c g_n4_c dc 0.34
bhold_n4_c hold_n4_c 0 v = 1.95 + 0.2 * v(sweep)
vout_n4_c hold_n4_c out_n4_c 0
xn4_c g_n4_c out_n4_c c_n4_c 0 current_source_n4_c

* current_source_n2d_c: the control generator's offsets on its line, 4.8 uA a unit, 0.24 V,
* 1.85 to 2.25 V
iref_n2d_c vdd rin_n2d_c 4.8u
vref_n2d_c rin_n2d_c g_n2d_c 0
xm1_n2d_c rx_n2d_c g_n2d_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xm2_n2d_c rx_n2d_c g_n2d_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xc1_n2d_c g_n2d_c c_n2d_c rx_n2d_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
xc2_n2d_c g_n2d_c c_n2d_c rx_n2d_c 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.2 L=1
vshift_n2d_c c_n2d_c g_n2d_c dc 0.24
bhold_n2d_c hold_n2d_c 0 v = 1.85 + 0.4 * v(sweep)
vouta_n2d_c hold_n2d_c outa_n2d_c 0
voutb_n2d_c hold_n2d_c outb_n2d_c 0
xn2d_c g_n2d_c outa_n2d_c outb_n2d_c c_n2d_c 0 current_source_n2d_c

* current_source_n4_r: the reference of the control generator's line, 5 uA a unit, 0.24 V,
* 0.75 to 0.9 V
iref_n4_r vdd rin_n4_r 5u
vref_n4_r rin_n4_r g_n4_r 0
xm1_n4_r rx_n4_r g_n4_r 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.6 L=1
xm2_n4_r rx_n4_r g_n4_r 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.6 L=1
xc1_n4_r g_n4_r c_n4_r rx_n4_r 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.6 L=1
xc2_n4_r g_n4_r c_n4_r rx_n4_r 0 sky130_fd_pr__nfet_g5v0d10v5 W=9.6 L=1
vshift_n4_r c_n4_r g_n4_r dc 0.24
bhold_n4_r hold_n4_r 0 v = 0.75 + 0.15 * v(sweep)
vout_n4_r hold_n4_r out_n4_r 0
xn4_r g_n4_r out_n4_r c_n4_r 0 current_source_n4_r

* current_source_p1_w: the bias block's branch to the VGA, 10 uA a unit, cascode line 0.84 V
* below, output 1.85 to 2.2 V below vdd
iref_p1_w rin_p1_w 0 10u
vref_p1_w g_p1_w rin_p1_w 0
xm1_p1_w rx_p1_w g_p1_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xm2_p1_w rx_p1_w g_p1_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc1_p1_w g_p1_w c_p1_w rx_p1_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc2_p1_w g_p1_w c_p1_w rx_p1_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
vshift_p1_w g_p1_w c_p1_w dc 0.84
bhold_p1_w hold_p1_w 0 v = v(vdd) - 1.85 - 0.35 * v(sweep)
vout_p1_w out_p1_w hold_p1_w 0
xp1_w g_p1_w out_p1_w c_p1_w vdd current_source_p1_w

* current_source_p2_w: the bias block's branch to the control generator, 10 uA a unit, 0.84 V,
* 2.4 to 2.55 V below vdd
iref_p2_w rin_p2_w 0 10u
vref_p2_w g_p2_w rin_p2_w 0
xm1_p2_w rx_p2_w g_p2_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xm2_p2_w rx_p2_w g_p2_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc1_p2_w g_p2_w c_p2_w rx_p2_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc2_p2_w g_p2_w c_p2_w rx_p2_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
vshift_p2_w g_p2_w c_p2_w dc 0.84
bhold_p2_w hold_p2_w 0 v = v(vdd) - 2.4 - 0.15 * v(sweep)
vout_p2_w out_p2_w hold_p2_w 0
xp2_w g_p2_w out_p2_w c_p2_w vdd current_source_p2_w

* current_source_p3_w: the bias block's branch to the detector, 10 uA a unit, 0.84 V, 1.85 to
* 2.1 V below vdd
iref_p3_w rin_p3_w 0 10u
vref_p3_w g_p3_w rin_p3_w 0
xm1_p3_w rx_p3_w g_p3_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xm2_p3_w rx_p3_w g_p3_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc1_p3_w g_p3_w c_p3_w rx_p3_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc2_p3_w g_p3_w c_p3_w rx_p3_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
vshift_p3_w g_p3_w c_p3_w dc 0.84
bhold_p3_w hold_p3_w 0 v = v(vdd) - 1.85 - 0.25 * v(sweep)
vout_p3_w out_p3_w hold_p3_w 0
xp3_w g_p3_w out_p3_w c_p3_w vdd current_source_p3_w

* current_source_p4_w: the bias block's branch to the integrator and the reference of both PMOS
* lines, 10 uA a unit, 0.84 V, 1.05 to 2.25 V below vdd, which covers both
iref_p4_w rin_p4_w 0 10u
vref_p4_w g_p4_w rin_p4_w 0
xm1_p4_w rx_p4_w g_p4_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xm2_p4_w rx_p4_w g_p4_w vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc1_p4_w g_p4_w c_p4_w rx_p4_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc2_p4_w g_p4_w c_p4_w rx_p4_w vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
vshift_p4_w g_p4_w c_p4_w dc 0.84
bhold_p4_w hold_p4_w 0 v = v(vdd) - 1.05 - 1.2 * v(sweep)
vout_p4_w out_p4_w hold_p4_w 0
xp4_w g_p4_w out_p4_w c_p4_w vdd current_source_p4_w

* current_source_p2_v: the reference of vpf, its output held where the line sits, 24.9 uA a unit,
* 0.75 V, 1.05 to 1.4 V below vdd; its cascodes are W=5 as in its own finger
iref_p2_v rin_p2_v 0 24.9u
vref_p2_v g_p2_v rin_p2_v 0
xm1_p2_v rx_p2_v g_p2_v vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xm2_p2_v rx_p2_v g_p2_v vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc1_p2_v g_p2_v c_p2_v rx_p2_v vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xc2_p2_v g_p2_v c_p2_v rx_p2_v vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
vshift_p2_v g_p2_v c_p2_v dc 0.75
bhold_p2_v hold_p2_v 0 v = v(vdd) - 1.05 - 0.35 * v(sweep)
vout_p2_v out_p2_v hold_p2_v 0
xp2_v g_p2_v out_p2_v c_p2_v vdd current_source_p2_v

* current_source_p4d_v: a stage's fixed loads on vpf, 24.9 uA a unit, 0.75 V, outputs 1.45 to
* 1.85 V below vdd, the stage's output common mode with room for the carrier; cascodes W=5
iref_p4d_v rin_p4d_v 0 24.9u
vref_p4d_v g_p4d_v rin_p4d_v 0
xm1_p4d_v rx_p4d_v g_p4d_v vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xm2_p4d_v rx_p4d_v g_p4d_v vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xc1_p4d_v g_p4d_v c_p4d_v rx_p4d_v vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
xc2_p4d_v g_p4d_v c_p4d_v rx_p4d_v vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
vshift_p4d_v g_p4d_v c_p4d_v dc 0.75
bhold_p4d_v hold_p4d_v 0 v = v(vdd) - 1.45 - 0.4 * v(sweep)
vouta_p4d_v outa_p4d_v hold_p4d_v 0
voutb_p4d_v outb_p4d_v hold_p4d_v 0
xp4d_v g_p4d_v outa_p4d_v outb_p4d_v c_p4d_v vdd current_source_p4d_v

* current_source_p2_t: the reference of a stage's trim line vpt, 7.3 uA a unit, 0.80 V, 1.1 to
* 1.25 V below vdd
iref_p2_t rin_p2_t 0 7.3u
vref_p2_t g_p2_t rin_p2_t 0
xm1_p2_t rx_p2_t g_p2_t vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
xm2_p2_t rx_p2_t g_p2_t vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
xc1_p2_t g_p2_t c_p2_t rx_p2_t vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
xc2_p2_t g_p2_t c_p2_t rx_p2_t vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1
vshift_p2_t g_p2_t c_p2_t dc 0.80
bhold_p2_t hold_p2_t 0 v = v(vdd) - 1.1 - 0.15 * v(sweep)
vout_p2_t out_p2_t hold_p2_t 0
xp2_t g_p2_t out_p2_t c_p2_t vdd current_source_p2_t

* current_source_p2d_s: a stage's trim loads on vpt, 4.4 uA a unit, 0.80 V, 1.45 to 1.85 V below vdd
iref_p2d_s rin_p2d_s 0 4.4u
vref_p2d_s g_p2d_s rin_p2d_s 0
xm1_p2d_s rx_p2d_s g_p2d_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xm2_p2d_s rx_p2d_s g_p2d_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xc1_p2d_s g_p2d_s c_p2d_s rx_p2d_s vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
xc2_p2d_s g_p2d_s c_p2d_s rx_p2d_s vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
vshift_p2d_s g_p2d_s c_p2d_s dc 0.80
bhold_p2d_s hold_p2d_s 0 v = v(vdd) - 1.45 - 0.4 * v(sweep)
vouta_p2d_s outa_p2d_s hold_p2d_s 0
voutb_p2d_s outb_p2d_s hold_p2d_s 0
xp2d_s g_p2d_s outa_p2d_s outb_p2d_s c_p2d_s vdd current_source_p2d_s

* current_source_n2_x: the integrator's pull and clamp tail on its line g, 5 uA a unit, 0.24 V,
* 1.05 to 2.05 V (the detector's pulls take it at 2.5 uA a unit, 0.44 V)
iref_n2_x vdd rin_n2_x 5u
vref_n2_x rin_n2_x g_n2_x 0
xm1_n2_x rx_n2_x g_n2_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xm2_n2_x rx_n2_x g_n2_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xc1_n2_x g_n2_x c_n2_x rx_n2_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n2_x g_n2_x c_n2_x rx_n2_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n2_x c_n2_x g_n2_x dc 0.24
bhold_n2_x hold_n2_x 0 v = 1.05 + 1.0 * v(sweep)
vout_n2_x hold_n2_x out_n2_x 0
xn2_x g_n2_x out_n2_x c_n2_x 0 current_source_n2_x

* current_source_n6_x: the detector's reference replica sink on g, 2.5 uA a unit, 0.44 V,
* 1.45 to 1.55 V
iref_n6_x vdd rin_n6_x 2.5u
vref_n6_x rin_n6_x g_n6_x 0
xm1_n6_x rx_n6_x g_n6_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xm2_n6_x rx_n6_x g_n6_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xc1_n6_x g_n6_x c_n6_x rx_n6_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n6_x g_n6_x c_n6_x rx_n6_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n6_x c_n6_x g_n6_x dc 0.44
bhold_n6_x hold_n6_x 0 v = 1.45 + 0.1 * v(sweep)
vout_n6_x hold_n6_x out_n6_x 0
xn6_x g_n6_x out_n6_x c_n6_x 0 current_source_n6_x

* current_source_n8_x: the reference of the integrator's line g, 5 uA a unit, 0.24 V, 0.85 to 1.0 V
iref_n8_x vdd rin_n8_x 5u
vref_n8_x rin_n8_x g_n8_x 0
xm1_n8_x rx_n8_x g_n8_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xm2_n8_x rx_n8_x g_n8_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xc1_n8_x g_n8_x c_n8_x rx_n8_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n8_x g_n8_x c_n8_x rx_n8_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n8_x c_n8_x g_n8_x dc 0.24
bhold_n8_x hold_n8_x 0 v = 0.85 + 0.15 * v(sweep)
vout_n8_x hold_n8_x out_n8_x 0
xn8_x g_n8_x out_n8_x c_n8_x 0 current_source_n8_x

* current_source_n12_x: the reference of the detector's line g, 2.5 uA a unit, 0.44 V,
* 0.8 to 0.95 V
iref_n12_x vdd rin_n12_x 2.5u
vref_n12_x rin_n12_x g_n12_x 0
xm1_n12_x rx_n12_x g_n12_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xm2_n12_x rx_n12_x g_n12_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xc1_n12_x g_n12_x c_n12_x rx_n12_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n12_x g_n12_x c_n12_x rx_n12_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n12_x c_n12_x g_n12_x dc 0.44
bhold_n12_x hold_n12_x 0 v = 0.8 + 0.15 * v(sweep)
vout_n12_x hold_n12_x out_n12_x 0
xn12_x g_n12_x out_n12_x c_n12_x 0 current_source_n12_x

* current_source_n2d_x: the detector's hold-node sinks on g, 2.5 uA a unit, 0.44 V, 1.45 to 1.75 V
iref_n2d_x vdd rin_n2d_x 2.5u
vref_n2d_x rin_n2d_x g_n2d_x 0
xm1_n2d_x rx_n2d_x g_n2d_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xm2_n2d_x rx_n2d_x g_n2d_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xc1_n2d_x g_n2d_x c_n2d_x rx_n2d_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n2d_x g_n2d_x c_n2d_x rx_n2d_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n2d_x c_n2d_x g_n2d_x dc 0.44
bhold_n2d_x hold_n2d_x 0 v = 1.45 + 0.3 * v(sweep)
vouta_n2d_x hold_n2d_x outa_n2d_x 0
voutb_n2d_x hold_n2d_x outb_n2d_x 0
xn2d_x g_n2d_x outa_n2d_x outb_n2d_x c_n2d_x 0 current_source_n2d_x

* current_source_n4d_x: the integrator's tails on g, 5 uA a unit, 0.24 V, 0.35 to 0.6 V
iref_n4d_x vdd rin_n4d_x 5u
vref_n4d_x rin_n4d_x g_n4d_x 0
xm1_n4d_x rx_n4d_x g_n4d_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xm2_n4d_x rx_n4d_x g_n4d_x 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5
xc1_n4d_x g_n4d_x c_n4d_x rx_n4d_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xc2_n4d_x g_n4d_x c_n4d_x rx_n4d_x 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n4d_x c_n4d_x g_n4d_x dc 0.24
bhold_n4d_x hold_n4d_x 0 v = 0.35 + 0.25 * v(sweep)
vouta_n4d_x hold_n4d_x outa_n4d_x 0
voutb_n4d_x hold_n4d_x outb_n4d_x 0
xn4d_x g_n4d_x outa_n4d_x outb_n4d_x c_n4d_x 0 current_source_n4d_x

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* every output over its range in 20 steps
dc vsweep 0 1 0.05

* the reference and output meters of every source, named by the post script's reading of them
wrdata source_dc.txt i(vref_n4_w) i(vout_n4_w)
+ i(vref_n4d_w) i(vouta_n4d_w) i(voutb_n4d_w)
+ i(vref_n8d_w) i(vouta_n8d_w) i(voutb_n8d_w)
+ i(vref_n9_w) i(vout_n9_w)
+ i(vref_n16_w) i(vout_n16_w)
+ i(vref_n18_w) i(vout_n18_w)
+ i(vref_n2_c) i(vout_n2_c)
+ i(vref_n4_c) i(vout_n4_c)
+ i(vref_n2d_c) i(vouta_n2d_c) i(voutb_n2d_c)
+ i(vref_n4_r) i(vout_n4_r)
+ i(vref_p1_w) i(vout_p1_w)
+ i(vref_p2_w) i(vout_p2_w)
+ i(vref_p3_w) i(vout_p3_w)
+ i(vref_p4_w) i(vout_p4_w)
+ i(vref_p2_v) i(vout_p2_v)
+ i(vref_p4d_v) i(vouta_p4d_v) i(voutb_p4d_v)
+ i(vref_p2_t) i(vout_p2_t)
+ i(vref_p2d_s) i(vouta_p2d_s) i(voutb_p2d_s)
+ i(vref_n2_x) i(vout_n2_x)
+ i(vref_n6_x) i(vout_n6_x)
+ i(vref_n8_x) i(vout_n8_x)
+ i(vref_n12_x) i(vout_n12_x)
+ i(vref_n2d_x) i(vouta_n2d_x) i(voutb_n2d_x)
+ i(vref_n4d_x) i(vouta_n4d_x) i(voutb_n4d_x)
.endc
.end
