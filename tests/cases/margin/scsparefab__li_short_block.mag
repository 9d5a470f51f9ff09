magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< locali >>
rect 40 200 74 268
rect 111 200 145 268
<< properties >>
string FIXED_BBOX 0 -48 184 592
string LEFclass BLOCK
<< end >>
