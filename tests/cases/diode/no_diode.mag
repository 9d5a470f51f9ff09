magic
tech sky130A
magscale 1 2
<< nwell >>
rect 0 0 200 400
<< end >>
