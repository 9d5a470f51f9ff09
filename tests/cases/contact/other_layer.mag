magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< metal3 >>
rect 29 200 135 234
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
