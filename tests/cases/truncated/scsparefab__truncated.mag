magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 130 582
<< locali >>
rect 0 -17 92 17
rect 0 527 92 561
<< metal1 >>
rect 0 -48 92 48
