magic
tech sky130A
magscale 1 2
<< ndiode >>
rect 0 0 200 100
rect 0 100 100 300
<< end >>
