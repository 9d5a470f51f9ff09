magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< psubdiff >>
rect 29 120 63 256
rect 29 256 69 290
<< psubdiffcont >>
rect 29 146 63 180
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>
