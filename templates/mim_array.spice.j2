* {{ name }}: cap_mim_m3_1 array of {{ rows }}x{{ columns }} active units W={{ unit }} L={{ unit }}, checkerboard of sections A and B
* one device per unit, top plate first as signoff's LVS reads it
* the ring of dummy units has both plates on vss
.subckt {{ name }} ta tb b vss
{% for device in devices %}
X{{ device.name }} {{ device.top }} {{ device.bottom }} {{ model }} W={{ unit }} L={{ unit }}
{% endfor %}
.ends {{ name }}
