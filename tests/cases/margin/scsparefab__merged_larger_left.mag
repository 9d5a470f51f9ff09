magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 314 582
<< locali >>
rect 60 183 94 319
rect 180 183 214 285
<< viali >>
rect 60 200 94 302
rect 180 200 214 268
<< metal1 >>
rect 46 183 108 319
rect 166 183 228 285
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
