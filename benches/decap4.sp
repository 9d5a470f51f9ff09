decap_4 supply capacitance and leakage

* The sky130 models have no gate tunnelling, and the extracted netlist has no
* n-well junction, so the DC current is that of the n-well to substrate diode
* added below from the drawn n-well (2.22 x 1.605 um, perimeter 7.65 um).
* The diode has its own source, so c_ff is the cell as extracted. In a row the
* wells merge and most of the drawn perimeter, and its capacitance, is gone.

* cj and cjsw scaling of the n-well card; c_ff does not see it
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

vsupply vpwr 0 dc {vdd} ac 1
vwell well 0 dc {vdd}
xdut 0 0 vpwr vpwr scsparefab__decap_4
dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area=3.5631 pj=7.65

.control
set num_threads=1
* gmin is 1e-18 S because the junction passes only a few aA at tt. It is set
* here, not by .option, because sign-off puts its own .option gmin ahead of
* the deck's, and $gmin reads that first one.
option gmin=1e-18
op
* ngspice puts gmin across the diode, so its current at the well's voltage
* comes off. The junction alone is what the datasheets' figures are checked on.
let junction_fa = (-i(vwell) - $gmin * v(well)) * 1e15
let leak_fa = -i(vsupply) * 1e15 + junction_fa
print leak_fa
print junction_fa
ac lin 1 1e6 1e6
let c_ff = -imag(i(vsupply)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
