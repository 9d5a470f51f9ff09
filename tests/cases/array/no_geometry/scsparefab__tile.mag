magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< properties >>
string FIXED_BBOX 0 0 3680 544
<< end >>
