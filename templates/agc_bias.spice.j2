* {{ name }}: bias of the VGA from one reference current
* The reference enters iref and drops down a string of four equal sections into the master mirror's
* reference side, and iref itself is the NMOS cascode bias. Two taps of the string give lower NMOS
* cascode biases for tails whose outputs sit low, vcasc_load three quarters of the way up for the
* stages' load tails and vcasc_ctrl half way up for the control generator's tails. The master's
* output pulls the PMOS line vbp through rp, which gives the PMOS cascode bias. Each block takes its
* own current from a PMOS mirror on vbp.
.subckt {{ name }} iref vcasc_load vcasc_ctrl vcascp vcm ib_stage1 ib_stage2 ib_stage3 ib_ctrl vdd vss
* NMOS reference and cascode biases
xupper iref vcasc_load vcasc_load vcasc_ctrl vss {{ cells.string }}
xlower vcasc_ctrl lower_mid lower_mid g vss {{ cells.string }}
xmaster g vcascp iref vss {{ cells.master }}

* PMOS line and cascode bias
xrp vbp rp_mid rp_mid vcascp vss {{ cells.rp }}
xstage1 vbp ib_stage1 vcascp vdd {{ cells.stage }}
xstage2 vbp ib_stage2 vcascp vdd {{ cells.stage }}
xstage3 vbp ib_stage3 vcascp vdd {{ cells.stage }}
xctrl vbp ib_ctrl vcascp vdd {{ cells.ctrl }}

* mid-rail reference
xdivider vdd vcm vcm vss vss {{ cells.divider }}
.ends {{ name }}
