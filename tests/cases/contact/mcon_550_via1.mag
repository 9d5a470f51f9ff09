magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< locali >>
rect 29 200 139 234
<< viali >>
rect 29 200 63 234
<< metal1 >>
rect 15 186 153 248
<< via1 >>
rect 100 202 130 232
<< metal2 >>
rect 90 190 140 244
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
