* {{ name }}: {{ "p-tap" if flavour == "p" else "n-tap" }} guard ring, {{ width }} x {{ height }} um
.subckt {{ name }} {{ net }}
.ends {{ name }}
