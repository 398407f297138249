pd_pole: pole, attack, slope and output of the peak detector at the target amplitude
* A 20 MHz differential carrier at the VGA's output common mode steps through six amplitudes a
* side, each for 0.5 us and each step at a zero crossing: none, 62.5 mV, 125 mV (the target, a
* step up for the attack), 131.25 mV, 118.75 mV (a 10 % drop for the pole, and with the level
* before it the slope at 125 mV) and 250 mV. The post script reads the waveform that wrdata writes
* and the schedule that the echo lines give. The common mode is that of agc_vga's outputs at tt
* (2.93 V; 2.89 to 2.98 V over the five corners by the project's runner).

.param cm_out=2.93 fc=20e6
vdd vdd 0 {vdd}
iib vdd ib 30u
vcm outcm 0 {cm_out}

* carrier envelope and the two outputs in antiphase
venv env 0 pwl(0 0 0.3u 0 0.3u 0.0625 0.8u 0.0625 0.8u 0.125 1.3u 0.125 1.3u 0.13125 1.8u 0.13125
+ 1.8u 0.11875 2.3u 0.11875 2.3u 0.25 2.8u 0.25)
bp inp 0 v = {cm_out} + v(env) * sin(2 * pi * fc * time)
bn inn 0 v = {cm_out} - v(env) * sin(2 * pi * fc * time)

xdet inp inn outcm hp hn ref zp zn ib vdd 0 agc_peak

.control
tran 0.1n 2.8u 0 0.1n
linearize
wrdata pd_pole.dat v(hp) v(hn) v(zp) v(zn) v(ref) i(vdd)
echo "carrier 20e6"
echo "level zero 0 0.3e-6 0"
echo "level low 0.3e-6 0.8e-6 0.0625"
echo "level target 0.8e-6 1.3e-6 0.125"
echo "level above 1.3e-6 1.8e-6 0.13125"
echo "level below 1.8e-6 2.3e-6 0.11875"
echo "level high 2.3e-6 2.8e-6 0.25"
.endc
.end
