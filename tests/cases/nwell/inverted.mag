magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 200 0 0 400
<< end >>
