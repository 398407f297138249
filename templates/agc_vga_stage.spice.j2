* {{ name }}: degenerated gm-ratio stage
* Input pair on split tails I0(1+x)/2 with rs between its sources, diode-connected load pair on
* its own tail I0(1-x). The PMOS loads carry a fixed copy of nine tenths of the tail sum; the rest
* comes from trim mirrors that the common-mode amplifier steers, so the outputs sit at vcm.
.subckt {{ name }} inp inn outp outn vtp vtn ibias vcm vcascn vcasc_load vcascp vdd vss
xinput outn outp inp inn sa sb vss {{ cells.input }}
xrs sa sb sa sb vss {{ cells.rs }}
xload outn outp outn outp sl vss {{ cells.load }}

* input tails
xtaila vtp sa vcascn vss {{ cells.tail }}
xtailb vtp sb vcascn vss {{ cells.tail }}

* load tail, two mirrors in parallel on their own cascode bias
* The load pair's common source sits lowest when I0(1-x) is largest, so the load tail runs at half
* the input tails' current density on the lower bias vcasc_load. Its copy on vtn is doubled to keep
* its share of the line, and takes vcasc_load as well, so that every mirror on vtn sits at one
* cascode bias.
xtaill1 vtn sl vcasc_load vss {{ cells.load_tail }}
xtaill2 vtn sl vcasc_load vss {{ cells.load_tail }}

* PMOS loads: the copies of both tail lines set the fixed part
xcopyp vtp vpf vcascn vss {{ cells.tail_copy }}
xcopyn1 vtn vpf vcasc_load vss {{ cells.tail_copy }}
xcopyn2 vtn vpf vcasc_load vss {{ cells.tail_copy }}
xfixedn vpf outn vcascp vdd {{ cells.fixed }}
xfixedp vpf outp vcascp vdd {{ cells.fixed }}
xtrimn vpt outn vcascp vdd {{ cells.trim }}
xtrimp vpt outp vcascp vdd {{ cells.trim }}

* common-mode feedback
xsense outp cms outn cms vss {{ cells.sense }}
xamp vdd vpt cms vcm se vss {{ cells.amp }}
xamptail ibias se vcascn vss {{ cells.amp_tail }}
.ends {{ name }}
