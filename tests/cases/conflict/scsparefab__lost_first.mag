magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< locali >>
rect 0 -17 92 17
use scsparefab__lost  scsparefab__lost_0
timestamp 1766232000
transform 1 0 0 0 1 0
box 0 0 92 544
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>
