magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 222 582
<< pdiff >>
rect 40 300 120 420
<< pdiffc >>
rect 63 330 97 398
<< locali >>
rect 63 312 97 416
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
