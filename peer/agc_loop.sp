B-source linear-in-dB AGC loop, the peer of groundwork_agc.model
* second = 0 is the first order and 1 adds the detector pole wp (rad/s). With inloop = 1 the pole
* filters the detected VGA output, with 0 the detected input envelope as in eq. (11) of the paper.
* The paper gives omega_c = 2 GHz, taken here as wc = 2e9 rad/s.
.param k=9 wp=2.5e7 second=1 inloop=1
.param vt=0.6 vref=0.24 gm=1m cint=2p alpha=0.1 ai=1m wc=2e9
.param t0=2n tstop=1u tmax=0.05n
.param cp=1p rp={1/(wp*cp)}
.param vstart={vt*ln(vref/(alpha*ai))}

* input envelope, a step of k at t0
venv env 0 pwl(0 {ai} {t0} {ai} {t0+1p} {ai*(1+k)})

* in-phase and quadrature carriers
bin_i in_i 0 v = v(env)*cos({wc}*time)
bin_q in_q 0 v = v(env)*sin({wc}*time)

* exponential VGA
bout_i out_i 0 v = {alpha}*exp(v(ctrl)/{vt})*v(in_i)
bout_q out_q 0 v = {alpha}*exp(v(ctrl)/{vt})*v(in_q)

* exact envelope detectors, output and input
bdet det 0 v = sqrt(v(out_i)*v(out_i) + v(out_q)*v(out_q))
bdin din 0 v = sqrt(v(in_i)*v(in_i) + v(in_q)*v(in_q))

* detector pole
bpole pole_in 0 v = {inloop} > 0.5 ? v(det) : v(din)
rpole pole_in pd {rp}
cpole pd 0 {cp} ic={inloop > 0.5 ? vref : ai}

* gm-C integrator
bsense sense 0 v = {second} > 0.5 ? ({inloop} > 0.5 ? v(pd) : {alpha}*exp(v(ctrl)/{vt})*v(pd)) : v(det)
gint 0 ctrl cur = {gm}*({vref} - v(sense))
cint ctrl 0 {cint} ic={vstart}

.tran {tmax} {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata envelope.txt v(det)
.endc
.end
