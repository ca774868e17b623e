a corner deck whose second section reads a node it lacks
v1 a 0 1
r1 a 0 1k
.control
echo "models section first"
op
let figure = v(a)
echo "figure = $&figure"
echo "models section second"
destroy all
op
let figure = v(missing)
echo "figure = $&figure"
.endc
.end
