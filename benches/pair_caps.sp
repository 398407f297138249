pair_caps: gate and drain capacitance of each side of every pair
* Gates sit at 1.2 V. A gate is measured with the drains on the source, so the whole channel
* is gate capacitance; a drain is measured at 1.65 V, in saturation. AC at 1 MHz, one terminal
* at a time, every other terminal held by its source.

vga_s ga_s 0 dc 1.2 ac 0
vgb_s gb_s 0 dc 1.2 ac 0
vda_s da_s 0 dc 0 ac 0
vdb_s db_s 0 dc 0 ac 0
xs da_s db_s ga_s gb_s 0 0 diff_pair_s

vga_m ga_m 0 dc 1.2 ac 0
vgb_m gb_m 0 dc 1.2 ac 0
vda_m da_m 0 dc 0 ac 0
vdb_m db_m 0 dc 0 ac 0
xm da_m db_m ga_m gb_m 0 0 diff_pair_m

vga_l ga_l 0 dc 1.2 ac 0
vgb_l gb_l 0 dc 1.2 ac 0
vda_l da_l 0 dc 0 ac 0
vdb_l db_l 0 dc 0 ac 0
xl da_l db_l ga_l gb_l 0 0 diff_pair_l

* split sources, both held at 0 V like s
vga_split ga_split 0 dc 1.2 ac 0
vgb_split gb_split 0 dc 1.2 ac 0
vda_split da_split 0 dc 0 ac 0
vdb_split db_split 0 dc 0 ac 0
xsplit da_split db_split ga_split gb_split 0 0 0 diff_pair_split

* the detector's follower pair, split sources held like split
vga_follow ga_follow 0 dc 1.2 ac 0
vgb_follow gb_follow 0 dc 1.2 ac 0
vda_follow da_follow 0 dc 0 ac 0
vdb_follow db_follow 0 dc 0 ac 0
xf da_follow db_follow ga_follow gb_follow 0 0 0 diff_pair_follow

.control
let w = 2 * pi * 1e6

* gate A
alter @vga_s[acmag] = 1
alter @vga_m[acmag] = 1
alter @vga_l[acmag] = 1
alter @vga_split[acmag] = 1
alter @vga_follow[acmag] = 1
ac lin 1 1e6 1e6

* gate B
alter @vga_s[acmag] = 0
alter @vga_m[acmag] = 0
alter @vga_l[acmag] = 0
alter @vga_split[acmag] = 0
alter @vga_follow[acmag] = 0
alter @vgb_s[acmag] = 1
alter @vgb_m[acmag] = 1
alter @vgb_l[acmag] = 1
alter @vgb_split[acmag] = 1
alter @vgb_follow[acmag] = 1
ac lin 1 1e6 1e6

* drain A, drains in saturation
alter @vgb_s[acmag] = 0
alter @vgb_m[acmag] = 0
alter @vgb_l[acmag] = 0
alter @vgb_split[acmag] = 0
alter @vgb_follow[acmag] = 0
alter @vda_s[dc] = 1.65
alter @vda_m[dc] = 1.65
alter @vda_l[dc] = 1.65
alter @vda_split[dc] = 1.65
alter @vda_follow[dc] = 1.65
alter @vdb_s[dc] = 1.65
alter @vdb_m[dc] = 1.65
alter @vdb_l[dc] = 1.65
alter @vdb_split[dc] = 1.65
alter @vdb_follow[dc] = 1.65
alter @vda_s[acmag] = 1
alter @vda_m[acmag] = 1
alter @vda_l[acmag] = 1
alter @vda_split[acmag] = 1
alter @vda_follow[acmag] = 1
ac lin 1 1e6 1e6

* drain B
alter @vda_s[acmag] = 0
alter @vda_m[acmag] = 0
alter @vda_l[acmag] = 0
alter @vda_split[acmag] = 0
alter @vda_follow[acmag] = 0
alter @vdb_s[acmag] = 1
alter @vdb_m[acmag] = 1
alter @vdb_l[acmag] = 1
alter @vdb_split[acmag] = 1
alter @vdb_follow[acmag] = 1
ac lin 1 1e6 1e6

* capacitance in fF from each run's branch current
let c_ga_s = abs(imag(ac1.vga_s#branch)) / w * 1e15
let c_ga_m = abs(imag(ac1.vga_m#branch)) / w * 1e15
let c_ga_l = abs(imag(ac1.vga_l#branch)) / w * 1e15
let c_ga_split = abs(imag(ac1.vga_split#branch)) / w * 1e15
let c_ga_follow = abs(imag(ac1.vga_follow#branch)) / w * 1e15
let c_gb_s = abs(imag(ac2.vgb_s#branch)) / w * 1e15
let c_gb_m = abs(imag(ac2.vgb_m#branch)) / w * 1e15
let c_gb_l = abs(imag(ac2.vgb_l#branch)) / w * 1e15
let c_gb_split = abs(imag(ac2.vgb_split#branch)) / w * 1e15
let c_gb_follow = abs(imag(ac2.vgb_follow#branch)) / w * 1e15
let c_da_s = abs(imag(ac3.vda_s#branch)) / w * 1e15
let c_da_m = abs(imag(ac3.vda_m#branch)) / w * 1e15
let c_da_l = abs(imag(ac3.vda_l#branch)) / w * 1e15
let c_da_split = abs(imag(ac3.vda_split#branch)) / w * 1e15
let c_da_follow = abs(imag(ac3.vda_follow#branch)) / w * 1e15
let c_db_s = abs(imag(ac4.vdb_s#branch)) / w * 1e15
let c_db_m = abs(imag(ac4.vdb_m#branch)) / w * 1e15
let c_db_l = abs(imag(ac4.vdb_l#branch)) / w * 1e15
let c_db_split = abs(imag(ac4.vdb_split#branch)) / w * 1e15
let c_db_follow = abs(imag(ac4.vdb_follow#branch)) / w * 1e15

* each size's figures
let gate_s = 100 * abs(c_ga_s - c_gb_s) / ((c_ga_s + c_gb_s) / 2)
let drain_s = 100 * abs(c_da_s - c_db_s) / ((c_da_s + c_db_s) / 2)
echo "c_ga_ff_s = $&c_ga_s"
echo "c_gb_ff_s = $&c_gb_s"
echo "c_da_ff_s = $&c_da_s"
echo "c_db_ff_s = $&c_db_s"
echo "gate_mismatch_pct = $&gate_s"
echo "drain_mismatch_pct = $&drain_s"
let gate_m = 100 * abs(c_ga_m - c_gb_m) / ((c_ga_m + c_gb_m) / 2)
let drain_m = 100 * abs(c_da_m - c_db_m) / ((c_da_m + c_db_m) / 2)
echo "c_ga_ff_m = $&c_ga_m"
echo "c_gb_ff_m = $&c_gb_m"
echo "c_da_ff_m = $&c_da_m"
echo "c_db_ff_m = $&c_db_m"
echo "gate_mismatch_pct = $&gate_m"
echo "drain_mismatch_pct = $&drain_m"
let gate_l = 100 * abs(c_ga_l - c_gb_l) / ((c_ga_l + c_gb_l) / 2)
let drain_l = 100 * abs(c_da_l - c_db_l) / ((c_da_l + c_db_l) / 2)
echo "c_ga_ff_l = $&c_ga_l"
echo "c_gb_ff_l = $&c_gb_l"
echo "c_da_ff_l = $&c_da_l"
echo "c_db_ff_l = $&c_db_l"
echo "gate_mismatch_pct = $&gate_l"
echo "drain_mismatch_pct = $&drain_l"
let gate_split = 100 * abs(c_ga_split - c_gb_split) / ((c_ga_split + c_gb_split) / 2)
let drain_split = 100 * abs(c_da_split - c_db_split) / ((c_da_split + c_db_split) / 2)
echo "c_ga_ff_split = $&c_ga_split"
echo "c_gb_ff_split = $&c_gb_split"
echo "c_da_ff_split = $&c_da_split"
echo "c_db_ff_split = $&c_db_split"
echo "gate_mismatch_pct = $&gate_split"
echo "drain_mismatch_pct = $&drain_split"
let gate_follow = 100 * abs(c_ga_follow - c_gb_follow) / ((c_ga_follow + c_gb_follow) / 2)
let drain_follow = 100 * abs(c_da_follow - c_db_follow) / ((c_da_follow + c_db_follow) / 2)
echo "c_ga_ff_follow = $&c_ga_follow"
echo "c_gb_ff_follow = $&c_gb_follow"
echo "c_da_ff_follow = $&c_da_follow"
echo "c_db_ff_follow = $&c_db_follow"
echo "gate_mismatch_pct = $&gate_follow"
echo "drain_mismatch_pct = $&drain_follow"
.endc
.end
