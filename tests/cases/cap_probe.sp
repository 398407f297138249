cap_probe: the pair_caps measurement on a known 50 fF with 1 MOhm beside it
vprobe a 0 dc 1.2 ac 0
cknown a 0 50f
rleak a 0 1meg

.control
let w = 2 * pi * 1e6
alter @vprobe[acmag] = 1
ac lin 1 1e6 1e6
let c_probe = abs(imag(ac1.vprobe#branch)) / w * 1e15
echo "c_probe_ff = $&c_probe"
.endc
.end
