magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 222 582
<< locali >>
rect 18 200 52 268
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
