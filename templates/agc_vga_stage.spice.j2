* {{ name }}: degenerated gm-ratio stage
* Input pair on split tails I0(1+x)/2 with rs between its sources, diode-connected load pair on
* its own tail I0(1-x). The PMOS loads carry a fixed copy of nine tenths of the tail sum; the rest
* comes from trim sources that the common-mode amplifier steers, so the outputs sit at vcm.
* Every current source takes a gate line whose reference lies outside the stage (vtp, vtn, vpf and
* vgn), except the trim line vpt, which the amplifier drives into its own reference.
.subckt {{ name }} inp inn outp outn vtp vtn vpf vgn vcm vcascn vcasc_load vcascp vdd vss
xinput outn outp inp inn sa sb vss {{ cells.input }}
xrs sa sb sa sb vss {{ cells.rs }}
xload outn outp outn outp sl vss {{ cells.load }}

* input tails, both in one common-centroid source on vtp
xtail vtp sa sb vcascn vss {{ cells.tail }}

* load tail on vtn
* The load pair's common source sits lowest when I0(1-x) is largest, so the load tail runs at half
* the input tails' current density on the lower cascode bias vcasc_load, as the line's reference does.
xtaill vtn sl vcasc_load vss {{ cells.load_tail }}

* PMOS loads: the fixed part on vpf, the copy of the tail sum, and the trim part on vpt
xfixed vpf outn outp vcascp vdd {{ cells.fixed }}
xtrim vpt outn outp vcascp vdd {{ cells.trim }}
xtrimref vpt vpt vcascp vdd {{ cells.trim_ref }}

* common-mode feedback, its tail on the bias block's NMOS line vgn
xsense outp cms outn cms vss {{ cells.sense }}
xamp vdd vpt cms vcm se vss {{ cells.amp }}
xamptail vgn se vcascn vss {{ cells.amp_tail }}
.ends {{ name }}
