* {{ name }}: output-only cascoded {{ "NMOS" if flavour == "n" else "PMOS" }} source, {{ outputs }} output{{ "s" if outputs == 2 else "" }} of {{ units }} unit{{ "s" if units > 1 else "" }}, W={{ w }} L={{ l }} (cascodes W={{ cascode_w }} L={{ cascode_l }})
* one device per finger, named m for a mirror device, c for a cascode, a or b for the output;
* dummies have drain and source on one net and the gate on {{ rail }}
.subckt {{ name }} vg {{ tops | join(" ") }} vcasc {{ rail }}
{% for device in devices %}
X{{ device[0] }} {{ device[1] }} {{ device[2] }} {{ device[3] }} {{ rail }} {{ model }} W={{ device[5] }} L={{ device[4] }}
{% endfor %}
.ends {{ name }}
