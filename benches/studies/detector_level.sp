detector_level: half-wave follower detector against the reference replica at tt
.temp 27
.option reltol=1e-4 vntol=1e-7 abstol=1e-13

* supply and common mode
vdd vdd 0 3.3
vcm cm 0 2.3

* follower, hold, sink, resistor, replica
.subckt det in h r vdd cm
xf vdd in h 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
ch h 0 1p
ik h 0 2u
rd h r 60k
xr vdd cm r 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
ir r 0 2u
.ends det

* one detector per amplitude
vin1 in1 0 dc 2.3 sin(2.3 62.5m 20meg)
xd1 in1 h1 r1 vdd cm det
vin2 in2 0 dc 2.3 sin(2.3 120m 20meg)
xd2 in2 h2 r2 vdd cm det
vin3 in3 0 dc 2.3 sin(2.3 125m 20meg)
xd3 in3 h3 r3 vdd cm det
vin4 in4 0 dc 2.3 sin(2.3 130m 20meg)
xd4 in4 h4 r4 vdd cm det
vin5 in5 0 dc 2.3 sin(2.3 187.5m 20meg)
xd5 in5 h5 r5 vdd cm det
vin6 in6 0 dc 2.3 sin(2.3 250m 20meg)
xd6 in6 h6 r6 vdd cm det
vin7 in7 0 dc 2.3 sin(2.3 312.5m 20meg)
xd7 in7 h7 r7 vdd cm det
vin8 in8 0 dc 2.3 sin(2.3 375m 20meg)
xd8 in8 h8 r8 vdd cm det
vin9 in9 0 dc 2.3 sin(2.3 437.5m 20meg)
xd9 in9 h9 r9 vdd cm det
vin10 in10 0 dc 2.3 sin(2.3 500m 20meg)
xd10 in10 h10 r10 vdd cm det

* reference replica at 2.3 V + Vref
vref gref cm dc 0.125
xref vdd gref sref 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
iref sref 0 2u

* unloaded zero-signal replica
xz vdd cm sz 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
iz sz 0 2u

.control
* transient to settle
tran 0.25n 3u 0 0.25n

* means over last 1 us and 1-2 us
meas tran mh1 avg v(h1) from=2u to=3u
meas tran mr1 avg v(r1) from=2u to=3u
meas tran mx1 avg v(h1) from=1u to=2u
meas tran mh2 avg v(h2) from=2u to=3u
meas tran mr2 avg v(r2) from=2u to=3u
meas tran mx2 avg v(h2) from=1u to=2u
meas tran mh3 avg v(h3) from=2u to=3u
meas tran mr3 avg v(r3) from=2u to=3u
meas tran mx3 avg v(h3) from=1u to=2u
meas tran mh4 avg v(h4) from=2u to=3u
meas tran mr4 avg v(r4) from=2u to=3u
meas tran mx4 avg v(h4) from=1u to=2u
meas tran mh5 avg v(h5) from=2u to=3u
meas tran mr5 avg v(r5) from=2u to=3u
meas tran mx5 avg v(h5) from=1u to=2u
meas tran mh6 avg v(h6) from=2u to=3u
meas tran mr6 avg v(r6) from=2u to=3u
meas tran mx6 avg v(h6) from=1u to=2u
meas tran mh7 avg v(h7) from=2u to=3u
meas tran mr7 avg v(r7) from=2u to=3u
meas tran mx7 avg v(h7) from=1u to=2u
meas tran mh8 avg v(h8) from=2u to=3u
meas tran mr8 avg v(r8) from=2u to=3u
meas tran mx8 avg v(h8) from=1u to=2u
meas tran mh9 avg v(h9) from=2u to=3u
meas tran mr9 avg v(r9) from=2u to=3u
meas tran mx9 avg v(h9) from=1u to=2u
meas tran mh10 avg v(h10) from=2u to=3u
meas tran mr10 avg v(r10) from=2u to=3u
meas tran mx10 avg v(h10) from=1u to=2u
meas tran vsref avg v(sref) from=2u to=3u
meas tran vsz avg v(sz) from=2u to=3u

* print table
echo "RESULT amp_mV hold_minus_rep_mV hold_minus_sref_mV hold_minus_sz_mV rep_minus_sz_mV drift_mV"
let dd = 1000*(mh1-mr1)
let dr = 1000*(mh1-vsref)
let dh = 1000*(mh1-vsz)
let dz = 1000*(mr1-vsz)
let ds = 1000*(mh1-mx1)
echo "RESULT 62.5 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh2-mr2)
let dr = 1000*(mh2-vsref)
let dh = 1000*(mh2-vsz)
let dz = 1000*(mr2-vsz)
let ds = 1000*(mh2-mx2)
echo "RESULT 120 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh3-mr3)
let dr = 1000*(mh3-vsref)
let dh = 1000*(mh3-vsz)
let dz = 1000*(mr3-vsz)
let ds = 1000*(mh3-mx3)
echo "RESULT 125 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh4-mr4)
let dr = 1000*(mh4-vsref)
let dh = 1000*(mh4-vsz)
let dz = 1000*(mr4-vsz)
let ds = 1000*(mh4-mx4)
echo "RESULT 130 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh5-mr5)
let dr = 1000*(mh5-vsref)
let dh = 1000*(mh5-vsz)
let dz = 1000*(mr5-vsz)
let ds = 1000*(mh5-mx5)
echo "RESULT 187.5 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh6-mr6)
let dr = 1000*(mh6-vsref)
let dh = 1000*(mh6-vsz)
let dz = 1000*(mr6-vsz)
let ds = 1000*(mh6-mx6)
echo "RESULT 250 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh7-mr7)
let dr = 1000*(mh7-vsref)
let dh = 1000*(mh7-vsz)
let dz = 1000*(mr7-vsz)
let ds = 1000*(mh7-mx7)
echo "RESULT 312.5 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh8-mr8)
let dr = 1000*(mh8-vsref)
let dh = 1000*(mh8-vsz)
let dz = 1000*(mr8-vsz)
let ds = 1000*(mh8-mx8)
echo "RESULT 375 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh9-mr9)
let dr = 1000*(mh9-vsref)
let dh = 1000*(mh9-vsz)
let dz = 1000*(mr9-vsz)
let ds = 1000*(mh9-mx9)
echo "RESULT 437.5 $&dd $&dr $&dh $&dz $&ds"
let dd = 1000*(mh10-mr10)
let dr = 1000*(mh10-vsref)
let dh = 1000*(mh10-vsz)
let dz = 1000*(mr10-vsz)
let ds = 1000*(mh10-mx10)
echo "RESULT 500 $&dd $&dr $&dh $&dz $&ds"
let dref = 1000*(vsref-vsz)
echo "REF sref_minus_sz_mV $&dref sref_V $&vsref sz_V $&vsz"

* reference shift versus Vref
dc vref 0 0.2 0.001
let shift = 1000*(v(sref)-v(sz))
.endc
.end
