* {{ name }}: bias of the loop from one reference current
* The reference enters iref and drops down a string of four equal sections into the head mirror's
* reference side, with iref as its cascode bias. The head pulls the PMOS line vbph into its one
* reference, and output-only sources of the same finger on that line give 10 uA to the VGA's
* branch, 30 uA to the detector and 40 uA to the integrator. The shares are set by the count of
* equal units, so no branch takes current from another block's line.
* The VGA's branch drops down a second string of four sections into the master mirror's reference
* side, and its top, vcascn, is the VGA's NMOS cascode bias. Two taps of that string give lower NMOS
* cascode biases for tails whose outputs sit low, vcasc_load three quarters of the way up for the
* stages' load tails and vcasc_ctrl half way up for the control generator's tails. The master's
* gate line is vgn, which the stages' common-mode amplifiers' tails take. The master's output pulls
* the PMOS line vbp into its reference through rp, which gives the PMOS cascode bias, and a source
* on vbp feeds the control generator.
.subckt {{ name }} iref vcascn vcasc_load vcasc_ctrl vcascp vcm vgn ib_ctrl ib_peak ib_int vdd vss
* head: reference string and mirror
xhupper iref hu hu hm vss {{ cells.string }}
xhlower hm hl hl gh vss {{ cells.string }}
xhead gh vcasph iref vss {{ cells.head }}

* head PMOS line, its reference and one branch for each block
xhrp vbph hrp_mid hrp_mid vcasph vss {{ cells.rp }}
xheadref vbph vbph vcasph vdd {{ cells.line_ref }}
xfeedvga vbph vcascn vcasph vdd {{ cells.feed_vga }}
xfeedpeak vbph ib_peak vcasph vdd {{ cells.feed_peak }}
xfeedint vbph ib_int vcasph vdd {{ cells.feed_int }}

* VGA's NMOS reference and cascode biases
xupper vcascn vcasc_load vcasc_load vcasc_ctrl vss {{ cells.string }}
xlower vcasc_ctrl lower_mid lower_mid vgn vss {{ cells.string }}
xmaster vgn vcascp vcascn vss {{ cells.master }}

* VGA's PMOS line, its reference and cascode bias
xrp vbp rp_mid rp_mid vcascp vss {{ cells.rp }}
xref vbp vbp vcascp vdd {{ cells.line_ref }}
xctrl vbp ib_ctrl vcascp vdd {{ cells.ctrl }}

* mid-rail reference
xdivider vdd vcm vcm vss vss {{ cells.divider }}
.ends {{ name }}
