* {{ name }}: bias of the loop from one reference current
* The reference enters iref and drops down a string of four equal sections into the head mirror's
* reference side, with iref as its cascode bias. The head pulls a PMOS line of four equal diodes at
* 10 uA each: one branch is the VGA's reference, one pair of branches the detector's 30 uA and one
* the integrator's 40 uA. Every diode on a line has the same geometry, so the shares are fixed by
* count and no branch takes current from another block's line.
* The VGA's branch drops down a second string of four sections into the master mirror's reference
* side, and its top, vcascn, is the VGA's NMOS cascode bias. Two taps of that string give lower NMOS
* cascode biases for tails whose outputs sit low, vcasc_load three quarters of the way up for the
* stages' load tails and vcasc_ctrl half way up for the control generator's tails. The master's
* output pulls the PMOS line vbp through rp, which gives the PMOS cascode bias. Each VGA block takes
* its own current from a PMOS mirror on vbp.
.subckt {{ name }} iref vcascn vcasc_load vcasc_ctrl vcascp vcm ib_stage1 ib_stage2 ib_stage3 ib_ctrl ib_peak ib_int vdd vss
* head: reference string and mirror
xhupper iref hu hu hm vss {{ cells.string }}
xhlower hm hl hl gh vss {{ cells.string }}
xhead gh vcasph iref vss {{ cells.head }}

* head PMOS line and one branch for each block
xhrp vbph hrp_mid hrp_mid vcasph vss {{ cells.rp }}
xfeedvga vbph vcascn vcasph vdd {{ cells.feed }}
xfeedpeak1 vbph ib_peak vcasph vdd {{ cells.feed_double }}
xfeedpeak2 vbph ib_peak vcasph vdd {{ cells.feed }}
xfeedint vbph ib_int vcasph vdd {{ cells.feed_quad }}

* VGA's NMOS reference and cascode biases
xupper vcascn vcasc_load vcasc_load vcasc_ctrl vss {{ cells.string }}
xlower vcasc_ctrl lower_mid lower_mid g vss {{ cells.string }}
xmaster g vcascp vcascn vss {{ cells.master }}

* VGA's PMOS line and cascode bias
xrp vbp rp_mid rp_mid vcascp vss {{ cells.rp }}
xstage1 vbp ib_stage1 vcascp vdd {{ cells.stage }}
xstage2 vbp ib_stage2 vcascp vdd {{ cells.stage }}
xstage3 vbp ib_stage3 vcascp vdd {{ cells.stage }}
xctrl vbp ib_ctrl vcascp vdd {{ cells.ctrl }}

* mid-rail reference
xdivider vdd vcm vcm vss vss {{ cells.divider }}
.ends {{ name }}
