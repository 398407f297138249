* {{ name }}: peak detector with zero-signal replicas and reference
* Each replica side is eight followers at eight times the follower's current, so it keeps the
* follower's current density while it takes the discharge current of rd. V_R is put on the
* reference replica's source, because a gate above the VGA's output common mode would leave the
* PMOS copy no headroom. Every current that sets a follower's level comes from a long mirror.
.subckt {{ name }} inp inn outcm hp hn ref zp zn ib vdd vss
* followers and hold capacitors
xfollow vdd vdd inp inn hp hn vss {{ cells.follower }}
xhold hp hn vss vss {{ cells.hold }}

* discharge resistors and the zero-signal replicas, N = 8
xrd hp zp hn zn vss {{ cells.rd }}
{% for i in range(1, 9) %}
xzero{{ i }} vdd vdd outcm outcm zp zn vss {{ cells.follower }}
{% endfor %}

* reference replica and V_R
xref vdd vdd outcm outcm sr sr vss {{ cells.follower }}
xrr1 ref rr_1 rr_1 rr_2 vss {{ cells.rr }}
xrr2 rr_2 rr_3 rr_3 sr vss {{ cells.rr }}

* bias: ib through rn into the NMOS line g and its one reference; ib itself is the NMOS cascode bias
xrn ib g ib g vss {{ cells.rn }}
xgref g g ib vss {{ cells.ref }}
xsink g hp hn ib vss {{ cells.sink }}
xrefsink g sr ib vss {{ cells.ref_sink }}

* The replicas' sinks have a line of their own, g2, fed from a PMOS line of their own, so that
* only like devices share g2 and vbp2.
xpull2 g vcp2 ib vss {{ cells.pull }}
xrp2 vbp2 rp2_mid rp2_mid vcp2 vss {{ cells.rp }}
xfeed vbp2 g2 vcp2 vdd {{ cells.feed }}
xg2ref g2 g2 ib vss {{ cells.zero_ref }}
xzero g2 zp zn ib vss {{ cells.zero_sink }}

* the PMOS line: pulled through rp, which gives the PMOS cascode bias vcp
xpull g vcp ib vss {{ cells.pull }}
xrp vbp rp_mid rp_mid vcp vss {{ cells.rp }}
xvr vbp ref vcp vdd {{ cells.vr }}
.ends {{ name }}
