magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< psubdiff >>
rect 29 -392 63 -256
rect 29 -256 69 -222
<< psubdiffcont >>
rect 29 -366 63 -332
<< properties >>
string FIXED_BBOX 0 -512 92 32
<< end >>
