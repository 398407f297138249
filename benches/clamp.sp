clamp: the integrator's output clamp, transconductance and supply current
* The integrator alone drives a source on vctrl. With the hold nodes 40 mV under ref, as without a
* carrier, a bisection on that source finds where the high clamp takes the integrator's current
* (clamp_high_v); with them 300 mV over ref, as with a clipped output, the low clamp (clamp_low_v).
* With both at ref and vctrl at 1.65 V, gm_us is the transconductance from ref over 1 mV each side
* and idd_ua the block's supply current, ib included. With ref 0.6 V above the hold nodes, and then
* the hold nodes 0.6 V above ref, source_ua and sink_ua are the current limits into and out of
* vctrl, and c_vctrl_pf is the capacitance on vctrl at 1 MHz, C_I and the devices on it together.

vdd vdd 0 {vdd}
iib vdd ib 40u
vhp hp 0 1.55
vhn hn 0 1.55
vref ref 0 1.55
vout vctrl 0 1.65 ac 1
xint hp hn ref vctrl ib vdd 0 agc_integrator

.control
* Every vector is made before the first analysis, so it lives in the const plot.
let low_end = 2.0
let high_end = 2.7
let offset = 0.04
let sign_low = 0
let middle = 0
let clamp_high = 0
let clamp_low = 0
let found = 0
let gm_high = 0
let gm_us = 0
let idd_ua = 0
let source_ua = 0
let sink_ua = 0
let c_vctrl_pf = 0

* transconductance and supply current at the balance
alter vref dc = 1.551
op
let gm_high = i(vout)
let idd_ua = -i(vdd) * 1e6
alter vref dc = 1.549
op
let gm_us = abs(gm_high - i(vout)) / 2m * 1e6

* current limits, the input 0.6 V off balance each way
alter vref dc = 2.15
op
let source_ua = i(vout) * 1e6
alter vref dc = 1.55
alter vhp dc = 2.15
alter vhn dc = 2.15
op
let sink_ua = -i(vout) * 1e6
alter vhp dc = 1.55
alter vhn dc = 1.55

* capacitance on vctrl, from the current that the 1 V source drives into it
ac lin 1 1meg 1meg
let c_vctrl_pf = -imag(i(vout)) / (2 * pi * 1meg) * 1e12

* Bisection, because the low clamp's followers turn on too steeply for a secant search.
repeat 2
  let middle = 1.55 + offset
  alter vref dc = $&middle
  alter vout dc = $&low_end
  op
  let sign_low = i(vout)
  alter vout dc = $&high_end
  op
  if sign_low * i(vout) < 0
    repeat 24
      let middle = (low_end + high_end) / 2
      alter vout dc = $&middle
      op
      if i(vout) * sign_low > 0
        let low_end = middle
      else
        let high_end = middle
      end
    end
    let found = found + 1
  end
  let middle = (low_end + high_end) / 2
  if offset > 0
    let clamp_high = middle
  else
    let clamp_low = middle
  end
  let low_end = 0.5
  let high_end = 1.2
  let offset = -0.3
end

* only two bracketed searches print the figures
if found eq 2
  echo "gm_us = $&gm_us"
  echo "idd_ua = $&idd_ua"
  echo "source_ua = $&source_ua"
  echo "sink_ua = $&sink_ua"
  echo "c_vctrl_pf = $&c_vctrl_pf"
  echo "clamp_high_v = $&clamp_high"
  echo "clamp_low_v = $&clamp_low"
else
  echo "clamp: the current into vctrl does not change sign inside a search bracket"
end
.endc
.end
