* {{ name }}: the AGC loop, VGA, peak detector and integrator
* The integrator sources current into vctrl while the hold nodes' mean sits under ref, which
* raises the gain. The three blocks take their bias currents at iref, ibd and ibi.
.subckt {{ name }} inp inn outp outn vctrl iref ibd ibi vdd vss
xvga inp inn outp outn outcm vctrl iref vdd vss {{ blocks.vga }}
xpeak outp outn outcm hp hn ref zp zn ibd vdd vss {{ blocks.peak }}
xint hp hn ref vctrl ibi vdd vss {{ blocks.integrator }}
.ends {{ name }}
