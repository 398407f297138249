* {{ name }}: res_high_po array of {{ segments }} segments W={{ w }} L={{ l }} drawn, sections A and B joined in {{ join }}
* one device per segment, with L as Magic extracts it (the body plus 0.16 um) and W in the model name
* dummies have both ends and the body on vss
.subckt {{ name }} a1 a2 b1 b2 vss
{% for device in devices %}
X{{ device.name }} {{ device.bottom }} {{ device.top }} vss {{ model }} L={{ length }}
{% endfor %}
.ends {{ name }}
