magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 2x0 400
<< end >>
