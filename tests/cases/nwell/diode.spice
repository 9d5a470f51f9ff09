* Stand-in n-well diode under the kit's name: 1 fA per um2 and per um at 30 C
.model sky130_fd_pr__model__parasitic__diode_ps2nw d
+ level = 3.0
+ js = 1e-15 jsw = 1e-15
+ n = 1 xti = 3 eg = 1.1
+ tref = 30
