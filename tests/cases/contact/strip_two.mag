magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< scnmos >>
rect 87 49 117 175
rect 179 49 209 175
<< ndiff >>
rect 117 49 179 175
<< ndiffc >>
rect 131 59 165 93
rect 131 131 165 165
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
