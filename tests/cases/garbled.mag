# a coordinate that is not a number
magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -48 ninety-six 48
<< end >>
