magic
tech sky130A
magscale 1 2
timestamp 1766232000
use pad_650  pad
timestamp 1766232000
transform 1 0 0 0 1 0
box 0 0 276 544
use absent_cell  absent
timestamp 1766232000
transform 1 0 276 0 1 0
box 0 0 276 544
<< locali >>
rect 480 100 514 134
<< properties >>
string FIXED_BBOX 0 0 552 544
<< end >>
