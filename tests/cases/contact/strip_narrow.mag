magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< scnmos >>
rect 88 49 118 175
rect 178 49 208 175
<< ndiff >>
rect 118 49 178 175
<< ndiffc >>
rect 131 59 165 93
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
