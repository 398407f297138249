cm_loop: common-mode loop gain of one VGA stage, opened between its amplifier and its trim sources
* groundwork_agc.measure.cm_loop copies this deck into the run folder beside header.spice (models and
* corner), cells.spice (the bias, the control generator and the stage) and stage_open.spice, a copy
* of the stage whose trim gates sit on their own port pt_gate while the amplifier's output vpt
* comes out on pt_drive. A zero-volt probe joins the two, so the loop stays closed at DC.
* Two AC runs at each Vctrl point give the loop gain by Tian's method: one with the probe's voltage
* excited and one with its current source excited. A 20 mV step of the stage's vcm at each rail of
* Vctrl follows.
.include header.spice
.include cells.spice
.include stage_open.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ibc ibd ibi vdd 0 agc_bias
* the detector's and the integrator's bias outputs end at their levels in the loop
vibd ibd 0 1.38
vibi ibi 0 1.86

* control generator as in the VGA
vctrl vctrl 0 dc 1.65
xctrl vctrl vcm vtp vtn vtp vtn vpf ibc vcasc_ctrl vcascn vcasc_load vcascp vdd 0 agc_vga_ctrl

* input pair held at 1.65 V common mode
vcm_in inp 0 1.65
vinn inn inp 0

* stage under test, its vcm stepped by 20 mV at 20 ns in the transient
vstep vcm_step vcm dc 0 pwl(0 0 20n 0 20.1n 20m)
x1 inp inn o1p o1n vtp vtn vpf vgn vcm_step vcascn vcasc_load vcascp vdd 0 pt_drive pt_gate agc_vga_stage_open

* Tian probe from the trim gates back to the amplifier's output
vprobe pt_gate pt_drive dc 0 ac 0
iprobe 0 pt_gate dc 0 ac 0

* next stage as the load
x2 o1p o1n o2p o2n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd 0 agc_vga_stage

* operating point at Vctrl = 1.65 V, from the vga_stage bench
.nodeset v(ibc)=0.88 v(vpf)=2.09 v(iref)=1.37 v(vcascn)=1.37 v(vgn)=0.92
+ v(o1n)=1.65 v(o1p)=1.65 v(o2n)=1.65 v(o2p)=1.65 v(pt_drive)=2.13 v(pt_gate)=2.13
+ v(vcasc_ctrl)=1.14 v(vcasc_load)=1.25 v(vcascp)=1.30 v(vcm)=1.65 v(vtn)=0.90 v(vtp)=0.94

.option klu reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Vctrl at both rails and at both ends of the control range
let points = vector(4)
let points[0] = 0
let points[1] = 1.2
let points[2] = 2.1
let points[3] = @vdd[dc]

foreach point 0 1 2 3
  let volts = points[$point]
  alter vctrl dc = $&volts

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 20 1k 10g
  set voltage = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1k 10g

  * write both runs on one frequency scale
  let drive_re = real({$voltage}.v(pt_drive))
  let drive_im = imag({$voltage}.v(pt_drive))
  let gate_re = real({$voltage}.v(pt_gate))
  let gate_im = imag({$voltage}.v(pt_gate))
  let probe_re = real(i(vprobe))
  let probe_im = imag(i(vprobe))
  let load_re = real(1 - i(vprobe))
  let load_im = imag(1 - i(vprobe))
  wrdata cm_loop_{$point}.txt drive_re drive_im gate_re gate_im probe_re probe_im load_re load_im
  echo "vctrl {$point} $&volts"
end

* step of vcm at each rail
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 0
foreach point 0 3
  let volts = points[$point]
  alter vctrl dc = $&volts
  tran 0.1n 120n
  let cm = (v(o1p) + v(o1n)) / 2
  wrdata cm_step_{$point}.txt cm
end
.endc
.end
