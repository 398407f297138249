* {{ name }}: gm-C integrator of the hold nodes against the reference
* Each hold node has its own degenerated half-transconductor, so an offset between the hold
* nodes cancels in the summed current instead of being read as their squared difference. The
* load mirror's diode is on the reference side, so a hold node above ref pulls vctrl down.
.subckt {{ name }} hp hn ref vctrl ib vdd vss
* half-transconductor of hp
xpairp1 vctrl drp hp ref sap sbp vss {{ cells.pair }}
xpairp2 vctrl drp hp ref sap sbp vss {{ cells.pair }}
xrsp sap tailp sbp tailp vss {{ cells.rs }}
xtailp g tailp ib vss {{ cells.tail }}
xloadp drp vctrl vcp vdd {{ cells.load }}

* half-transconductor of hn
xpairn1 vctrl drn hn ref san sbn vss {{ cells.pair }}
xpairn2 vctrl drn hn ref san sbn vss {{ cells.pair }}
xrsn san tailn sbn tailn vss {{ cells.rs }}
xtailn g tailn ib vss {{ cells.tail }}
xloadn drn vctrl vcp vdd {{ cells.load }}

* both halves sum their currents into the integrating capacitor
xcap vctrl vctrl vss vss {{ cells.cap }}

* bias: ib through rn into the NMOS diode line g; ib itself is the NMOS cascode bias
xrn ib rn_mid rn_mid g vss {{ cells.rn }}
xpull g vcp ib vss {{ cells.pull }}
xrp vbp rp_mid rp_mid vcp vss {{ cells.rp }}
xline vbp vcp vcp vdd {{ cells.load }}
.ends {{ name }}
