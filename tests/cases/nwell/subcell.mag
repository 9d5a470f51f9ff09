magic
tech sky130A
magscale 1 2
timestamp 0
use well  well_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 200 400
<< nwell >>
rect 0 400 200 800
<< end >>
