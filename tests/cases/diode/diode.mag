magic
tech sky130A
magscale 1 2
<< ndiode >>
rect 0 0 200 40
rect 0 40 20 74
rect 54 40 200 74
rect 0 74 200 400
<< ndiodec >>
rect 20 40 54 74
<< end >>
