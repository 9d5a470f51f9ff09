magic
tech sky130A
magscale 1 2
timestamp 1766232000
use pad_650  left
timestamp 1766232000
transform 1 0 0 0 1 0
box 0 0 276 544
use pad_650_b  right
timestamp 1766232000
transform 1 0 276 0 1 0
box 0 0 276 544
<< locali >>
rect 35 267 345 301
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
