* {{ name }}: the AGC loop, VGA, peak detector and integrator
* The integrator sources current into vctrl while the hold nodes' mean sits under ref, which
* raises the gain. The VGA's bias block takes the loop's one reference current at iref and sources
* the detector's and the integrator's bias currents at ibd and ibi.
.subckt {{ name }} inp inn outp outn vctrl iref vdd vss
xvga inp inn outp outn outcm vctrl iref ibd ibi vdd vss {{ blocks.vga }}
xpeak outp outn outcm hp hn ref zp zn ibd vdd vss {{ blocks.peak }}
xint hp hn ref vctrl ibi vdd vss {{ blocks.integrator }}
.ends {{ name }}
