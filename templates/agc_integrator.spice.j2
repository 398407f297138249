* {{ name }}: gm-C integrator of the hold nodes against the reference
* Each hold node has its own degenerated half-transconductor, so an offset between the hold
* nodes cancels in the summed current instead of being read as their squared difference. The
* load mirror's diode is on the reference side, so a hold node above ref pulls vctrl down.
.subckt {{ name }} hp hn ref vctrl ib vdd vss
* half-transconductor of hp
xpairp1 vctrl drp hp ref sap sbp vss {{ cells.pair }}
xpairp2 vctrl drp hp ref sap sbp vss {{ cells.pair }}
xrsp sap tailp sbp tailp vss {{ cells.rs }}
xloadp drp vctrl vcp vdd {{ cells.load }}

* half-transconductor of hn
xpairn1 vctrl drn hn ref san sbn vss {{ cells.pair }}
xpairn2 vctrl drn hn ref san sbn vss {{ cells.pair }}
xrsn san tailn sbn tailn vss {{ cells.rs }}
xloadn drn vctrl vcp vdd {{ cells.load }}

* both tails in one common-centroid source on g
xtail g tailp tailn ib vss {{ cells.tail }}

* both halves sum their currents into the integrating capacitor
xcap vctrl vctrl vss vss {{ cells.cap }}

* output clamp
* Above vh the high clamp's diode side takes its tail current from vctrl. Below about one
* follower drop under gl the followers drive vctrl up. Neither conducts inside the control range.
xclamph vctrl vdd vctrl vh sc sc vss {{ cells.clamp }}
xclamptail g sc ib vss {{ cells.clamp_tail }}
xclampl vdd vdd gl gl vctrl vctrl vss {{ cells.clamp }}

* clamp levels, ten equal sections from vdd: vh three below vdd, gl six above vss
xdiv1 vdd d1 d1 d2 vss {{ cells.divider }}
xdiv2 d2 vh vh gl vss {{ cells.divider }}
xdiv3 gl d3 d3 d4 vss {{ cells.divider }}
xdiv4 d4 d5 d5 d6 vss {{ cells.divider }}
xdiv5 d6 d7 d7 vss vss {{ cells.divider }}

* bias: ib through rn into the NMOS line g and its one reference; ib itself is the NMOS cascode bias,
* one section of rn above g, so that the tails' cascodes stay in saturation with the tails near
* 0.4 V; rn's other section lies on vss beside it
xrn ib g vss vss vss {{ cells.rn }}
xgref g g ib vss {{ cells.ref }}
xpull g vcp ib vss {{ cells.pull }}
xrp vbp rp_mid rp_mid vcp vss {{ cells.rp }}
xline vbp vcp vcp vdd {{ cells.load }}
.ends {{ name }}
