magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< psubdiff >>
rect 29 40 63 197
<< psubdiffcont >>
rect 29 66 63 100
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>
