magic
tech sky130A
magscale 1 2
timestamp 0
<< pwell >>
rect 0 0 200 400
<< end >>
