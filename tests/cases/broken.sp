broken: a deck that names a subcircuit nobody defines
vprobe a 0 dc 1
xmissing a 0 no_such_cell
.control
op
echo "never = 1"
.endc
.end
