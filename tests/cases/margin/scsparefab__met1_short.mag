magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 222 582
<< locali >>
rect 60 183 94 251
<< viali >>
rect 60 200 94 234
<< metal1 >>
rect 53 183 102 251
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
