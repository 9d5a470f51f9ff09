magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< ndiode >>
rect 29 29 154 91
<< ndiodec >>
rect 39 43 73 77
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
