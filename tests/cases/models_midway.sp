a corner deck that quits with status 3 in its second section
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
quit 3
echo "models section third"
destroy all
op
.endc
.end
