magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 200 100
rect 100 50 300 150
<< end >>
