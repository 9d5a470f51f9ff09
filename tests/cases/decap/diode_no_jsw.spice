* Stand-in n-well diode without its sidewall current
.model case_diode d
+ level = 3.0
+ js = 1e-15
+ n = 1 xti = 3 eg = 1.1
+ tref = 30
