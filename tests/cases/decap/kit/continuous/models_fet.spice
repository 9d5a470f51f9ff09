* Stand-in binned nfet: Cox 10 fF/um2, overlap 0.1 fF/um on each side
* w=1 has a whole card, w=2 lacks toxe, w=3 names an undefined parameter
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b case_model l={l} w={w}
.model case_model.1 nmos
+ level = 54 lmin = 0.9E-6 lmax = 1.1E-6 wmin = 0.9E-6 wmax = 1.1E-6
+ epsrox = 3.9 toxe = 3.45313324E-9
+ cgso = {1E-10/case_tox_ratio} cgdo = 1E-10
.model case_model.2 nmos
+ level = 54 lmin = 0.9E-6 lmax = 1.1E-6 wmin = 1.9E-6 wmax = 2.1E-6
+ epsrox = 3.9
+ cgso = 1E-10 cgdo = 1E-10
.model case_model.3 nmos
+ level = 54 lmin = 0.9E-6 lmax = 1.1E-6 wmin = 2.9E-6 wmax = 3.1E-6
+ epsrox = 3.9 toxe = 3.45313324E-9
+ cgso = {1E-10/case_nowhere} cgdo = 1E-10
.ends
