sky130_fd_sc_hd__decap_8 supply capacitance and leakage, beside our decap8 bench

* The sky130 models have no gate tunnelling, and the extracted netlist has no
* n-well junction, so the DC current is that of the n-well to substrate diode
* added below from the drawn n-well (4.06 x 1.605 um, perimeter 11.33 um, the
* same rectangle as in scsparefab__decap_8).
* The diode has its own source, so c_ff is the cell as extracted. In a row the
* wells merge and most of the drawn perimeter, and its capacitance, is gone.

* cj and cjsw scaling of the n-well card; c_ff does not see it
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

vsupply vpwr 0 dc {vdd} ac 1
vwell well 0 dc {vdd}
xdut 0 0 vpwr vpwr sky130_fd_sc_hd__decap_8
dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area=6.5163 pj=11.33

.control
set num_threads=1
* gmin as in our decap8 bench, set here and taken off the diode's current
option gmin=1e-18
op
let leak_fa = (-i(vsupply) - i(vwell) - $gmin * v(well)) * 1e15
print leak_fa
ac lin 1 1e6 1e6
let c_ff = -imag(i(vsupply)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
