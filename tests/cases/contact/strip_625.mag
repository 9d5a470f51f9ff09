magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< scnmos >>
rect 87 49 117 174
rect 179 49 209 174
<< ndiff >>
rect 117 49 179 174
<< ndiffc >>
rect 131 59 165 93
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
