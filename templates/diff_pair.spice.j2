* {{ name }}: common-centroid NMOS pair, {{ fingers }} fingers a side, W={{ w }} L={{ l }}, {{ rows }} row(s)
* one device per finger; dummies have drain and source on s and the gate on vss
.subckt {{ name }} da db ga gb s vss
{% for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} vss {{ model }} W={{ w }} L={{ l }}
{% endfor %}
.ends {{ name }}
