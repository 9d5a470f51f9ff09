magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 200 100
rect 200 50 400 150
<< end >>
