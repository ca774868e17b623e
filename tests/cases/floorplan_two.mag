magic
tech sky130A
magscale 1 2
timestamp 1
<< metal4 >>
rect 0 0 200 28
<< metal3 >>
rect 100 -100 130 400
use bias_nmos bias
timestamp 1
transform 1 0 0 0 1 100
box 0 0 1000 500
use divider divider_0
timestamp 1
transform 0 1 2000 -1 0 600
box 0 0 300 800
<< end >>
