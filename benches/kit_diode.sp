sky130_fd_sc_hd__diode_2 reverse current with DIODE at vdd, beside our diode bench

* As in our diode bench: the cell's only path is its diode, and VPWR and VPB
* are held at vdd.

vdiode diode 0 dc {vdd}
vpower vpwr 0 dc {vdd}
xdut diode 0 0 vpwr vpwr sky130_fd_sc_hd__diode_2

.control
set num_threads=1
* gmin as in our diode bench, set here and taken off the junction's current
option gmin=1e-18
op
let leak_fa = (-i(vdiode) - $gmin * v(diode)) * 1e15
print leak_fa
.endc
.end
