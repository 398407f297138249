offset: comparison offset of the detector and integrator, and the integrator with its hold nodes apart
* The integrator's output is held at 1.65 V and each search nulls the current into that source.
* The integrator alone sees its two hold inputs at 1.55 V, then 75 mV above and below it, and a
* secant search on its reference input finds the null each time; split_error_mv is the move of
* that null. Behind agc_peak without a carrier, a search on the shift that a source adds to both
* hold nodes on their way to the integrator finds threshold_mv, the rise of the hold nodes that
* balances the loop. offset_mv is that threshold less its value at tt without mismatch.

.param cm_out=2.93
vdd vdd 0 {vdd}

* integrator alone
iib_a vdd ib_a 40u
vhp_a hp_a 0 1.55
vhn_a hn_a 0 1.55
vref_a ref_a 0 1.55
vout_a vctrl_a 0 1.65
xint_a hp_a hn_a ref_a vctrl_a ib_a vdd 0 agc_integrator

* detector and integrator, no carrier, a shift on both hold lines
iib_d vdd ib_d 30u
iib_i vdd ib_i 40u
vcm outcm 0 {cm_out}
xdet outcm outcm outcm hp hn ref zp zn ib_d vdd 0 agc_peak
vshift_p hp_i hp 0
vshift_n hn_i hn 0
vout_c vctrl_c 0 1.65
xint_c hp_i hn_i ref vctrl_c ib_i vdd 0 agc_integrator

.control
* Every vector is made before the first analysis, so it lives in the const plot.
let threshold_nominal = 39.08
let previous_in = 0
let previous_out = 0
let input = 0
let output = 0
let next = 0
let converged = 0
let null_balanced = 0
let null_split = 0
let threshold = 0
let vr = 0
let found = 0

* integrator alone, balanced and then 150 mV apart
let mean = 1.55
let spread = 0
repeat 2
  let high = mean + spread
  let low = mean - spread
  alter vhp_a dc = $&high
  alter vhn_a dc = $&low
  let converged = 0
  let input = mean
  alter vref_a dc = $&input
  op
  let previous_in = input
  let previous_out = i(vout_a)
  let input = mean + 1m
  repeat 12
    alter vref_a dc = $&input
    op
    let output = i(vout_a)
    if abs(output) < 1n
      let converged = 1
      break
    end
    let next = input - output * (input - previous_in) / (output - previous_out)
    let previous_in = input
    let previous_out = output
    let input = next
  end
  if converged > 0
    let found = found + 1
  end
  if spread eq 0
    let null_balanced = input
  else
    let null_split = input
  end
  let spread = 75m
end

* detector and integrator: the shift that nulls the integrator's current
let converged = 0
let input = 0
op
let vr = v(ref) - (v(hp) + v(hn)) / 2
let previous_in = input
let previous_out = i(vout_c)
let input = 30m
repeat 12
  alter vshift_p dc = $&input
  alter vshift_n dc = $&input
  op
  let output = i(vout_c)
  if abs(output) < 1n
    let converged = 1
    break
  end
  let next = input - output * (input - previous_in) / (output - previous_out)
  let previous_in = input
  let previous_out = output
  let input = next
end
if converged > 0
  let found = found + 1
end
let threshold = input

* only three converged searches print the figures
if found eq 3
  let split_error_mv = abs(null_split - null_balanced) * 1e3
  let threshold_mv = threshold * 1e3
  let offset_mv = threshold_mv - threshold_nominal
  let null_balanced_mv = (null_balanced - mean) * 1e3
  let vr_mv = vr * 1e3
  echo "split_error_mv = $&split_error_mv"
  echo "null_balanced_mv = $&null_balanced_mv"
  echo "vr_mv = $&vr_mv"
  echo "threshold_mv = $&threshold_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: a secant search did not null the integrator's current"
end
.endc
.end
