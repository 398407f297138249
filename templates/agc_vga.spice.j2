* {{ name }}: variable-gain amplifier, three gm-ratio stages and the output stage
* The bias block also sources the detector's and the integrator's currents at ibd and ibi.
.subckt {{ name }} inp inn outp outn outcm vctrl iref ibd ibi vdd vss
xbias iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ibc ibd ibi vdd vss {{ blocks.bias }}
xctrl vctrl vcm vtp vtn vtp vtn vpf ibc vcasc_ctrl vcascn vcasc_load vcascp vdd vss {{ blocks.control }}

* gain stages
x1 inp inn o1p o1n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss {{ blocks.stage }}
x2 o1p o1n o2p o2n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss {{ blocks.stage }}
x3 o2p o2n o3p o3n vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss {{ blocks.stage }}
xout o3p o3n outp outn outcm vdd vss {{ blocks.output }}
.ends {{ name }}
