* Stand-in n-well diode: 1 fA per um2 and per um at 30 C
.model case_diode d
+ level = 3.0
+ js = 1e-15 jsw = 1e-15
+ n = 1 xti = 3 eg = 1.1
+ tref = 30
