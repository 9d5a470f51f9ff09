scsparefab__array_4x4 tied levels, supply capacitance and leakage

* The 48 spare outputs are probed by their schematic names. Every spare
* input is tied high, so every output must sit within 10 % of vdd of VGND.
* The DC current is the extracted array's channel and junction leakage
* (the models have no gate tunnelling) plus the n-well to substrate diode
* added below. The array has two n-wells, each shared by a pair of rows
* (75.82 x 2.83 um, perimeter 157.30 um). The diode has its own source, so
* c_ff is the array as extracted, without the n-well's own capacitance.

* cj and cjsw scaling of the n-well card; c_ff does not see it
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

vsupply vpwr 0 dc {vdd} ac 1
vwell well 0 dc {vdd}
xdut 0 vpwr scsparefab__array_4x4
dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area=429.1412 pj=314.6

.control
set num_threads=1
op
let leak_pa = -(i(vsupply) + i(vwell)) * 1e12
let limit = 0.1 * v(vpwr)
let wrong_outputs = 0
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c0.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c0.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c0.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c1.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c1.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c1.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c2.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c2.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c2.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c3.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c3.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr0c3.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c0.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c0.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c0.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c1.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c1.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c1.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c2.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c2.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c2.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c3.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c3.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr1c3.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c0.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c0.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c0.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c1.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c1.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c1.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c2.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c2.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c2.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c3.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c3.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr2c3.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c0.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c0.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c0.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c1.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c1.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c1.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c2.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c2.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c2.aoi_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c3.inv_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c3.nand_y)) gt limit)
let wrong_outputs = wrong_outputs + (abs(v(xdut.xr3c3.aoi_y)) gt limit)
print wrong_outputs
print leak_pa
ac lin 1 1e6 1e6
let c_ff = -imag(i(vsupply)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
