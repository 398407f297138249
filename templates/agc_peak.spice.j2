* {{ name }}: peak detector with zero-signal replicas and reference
* Each replica side is eight followers at eight times the follower's current, so it keeps the
* follower's current density while it takes the discharge current of rd. V_R is put on the
* reference replica's source, because a gate above the VGA's output common mode would leave the
* PMOS copy no headroom.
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
xrr ref rr_mid rr_mid sr vss {{ cells.rr }}

* bias: ib through rn into the NMOS diode line g; ib itself is the NMOS cascode bias
xrn ib rn_mid rn_mid g vss {{ cells.rn }}
xsinkp g hp ib vss {{ cells.sink }}
xsinkn g hn ib vss {{ cells.sink }}
xzerop g zp ib vss {{ cells.zero_sink }}
xzeron g zn ib vss {{ cells.zero_sink }}
xrefsink g sr ib vss {{ cells.ref_sink }}

* the PMOS line: pulled through rp, which gives the PMOS cascode bias vcp
xpull g vcp ib vss {{ cells.sink }}
xrp vbp rp_mid rp_mid vcp vss {{ cells.rp }}
xvr vbp ref vcp vdd {{ cells.vr }}
.ends {{ name }}
