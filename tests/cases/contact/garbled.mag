magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< ndiff >>
rect 117 49 179
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
