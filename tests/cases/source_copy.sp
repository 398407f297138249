source_copy: output-only sources against a reference of the same finger on one gate line
* An NMOS line: current_source_n4_w tied as the reference and fed 40 uA, current_source_n4d_w gives
* two outputs of the same four units and current_source_n16_w four times that. A PMOS line of the
* narrow-cascode finger: current_source_p2_v tied as the reference and fed 20 uA, and
* current_source_p4d_v, whose two outputs of four units copy twice that. The cascode gates sit 0.4 V
* beyond a diode copy of the line, as in the mirror_dc bench, and every output is held 1.5 V from its
* rail.

vsupply vdd 0 3.3

* NMOS line
iline_n vdd line_n 40u
idiode_n vdd diode_n 40u
xdiode_n1 diode_n diode_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xdiode_n2 diode_n diode_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xdiode_n3 diode_n diode_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
xdiode_n4 diode_n diode_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1
vshift_n casc_n diode_n dc 0.4
xref_n line_n line_n casc_n 0 current_source_n4_w
vouta_n outa_n 0 1.5
voutb_n outb_n 0 1.5
vout16_n out16_n 0 1.5
xdual_n line_n outa_n outb_n casc_n 0 current_source_n4d_w
xwide_n line_n out16_n casc_n 0 current_source_n16_w

* PMOS line
iline_p line_p 0 20u
idiode_p diode_p 0 40u
xdiode_p1 diode_p diode_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xdiode_p2 diode_p diode_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xdiode_p3 diode_p diode_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
xdiode_p4 diode_p diode_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1
vshift_p diode_p casc_p dc 0.4
xref_p line_p line_p casc_p vdd current_source_p2_v
vouta_p outa_p 0 1.8
voutb_p outb_p 0 1.8
xdual_p line_p outa_p outb_p casc_p vdd current_source_p4d_v

.control
op
* current of each output over the 40 uA that four units carry
let ratio_na = abs(i(vouta_n)) / 40e-6
let ratio_nb = abs(i(voutb_n)) / 40e-6
let ratio_n16 = abs(i(vout16_n)) / 40e-6
let ratio_pa = abs(i(vouta_p)) / 40e-6
let ratio_pb = abs(i(voutb_p)) / 40e-6
print ratio_na ratio_nb ratio_n16 ratio_pa ratio_pb
.endc
.end
