* Stand-in n+ diode: 1 fA per um2 and per um at 30 C, cj 1 fF/um2 and
* cjsw 0.5 fF/um with grading 0.5 and a built-in potential of 1 V
.subckt sky130_fd_pr__diode_pw2nd_05v5_other a c mult=1
+ area=1 perim=1
Dother a c other area = {area} pj = {perim}
.model other d
+ level = 3 tlevc = 1
+ js = 9e-15 jsw = 9e-15 n = 1 xti = 3 eg = 1.1 tref = 30
.ends sky130_fd_pr__diode_pw2nd_05v5_other

.subckt sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
+ area=1 perim=1
Dcase a c case_diode area = {area} pj = {perim}
.model case_diode d
+ level = 3 tlevc = 1
+ cj = {case_cj} mj = 0.5 pb = 1
+ cjsw = {0.5e-15*case_cj_ratio} mjsw = 0.5 php = 1
+ cta = 0 ctp = 0 tpb = 0 tphp = 0
+ js = 1e-15 jsw = 1e-15
+ n = 1 xti = 3 eg = 1.1
+ tref = 30
.ends sky130_fd_pr__diode_pw2nd_05v5
