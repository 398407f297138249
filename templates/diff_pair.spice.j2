* {{ name }}: common-centroid NMOS pair, {{ fingers }} fingers a side, W={{ w }} L={{ l }}, {{ rows }} row(s){{ ", split sources" if split }}
* one device per finger; dummies have drain and source on {{ "the source of the end unit" if split else "s" }} and the gate on vss
.subckt {{ name }} {{ ports }}
{% for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} vss {{ model }} W={{ w }} L={{ l }}
{% endfor %}
.ends {{ name }}
