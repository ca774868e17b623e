a deck whose control block reads a node it lacks
v1 a 0 1
r1 a 0 1k
.control
op
let figure = v(missing)
echo "figure = $&figure"
.endc
.end
