* {{ name }}: wide-swing cascoded {{ "NMOS" if flavour == "n" else "PMOS" }} mirror 1:{{ ratio }}, W={{ w }} L={{ l }} (cascodes L={{ cascode_l }})
* one device per finger, named m for a mirror device, c for a cascode, a or b for the side;
* dummies have drain and source on one net and the gate on {{ rail }}
.subckt {{ name }} iref out vcasc {{ rail }}
{% for device in devices %}
X{{ device[0] }} {{ device[1] }} {{ device[2] }} {{ device[3] }} {{ rail }} {{ model }} W={{ w }} L={{ device[4] }}
{% endfor %}
.ends {{ name }}
