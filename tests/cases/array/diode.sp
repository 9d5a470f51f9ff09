Stand-in bench with a 1 um2, 1 um n-well diode, for tests/array.test
dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area=1 pj=1
.end
