diode_2 reverse current with DIODE at vdd

* The extracted netlist holds the n+ diffusion to substrate diode, and the
* cell has no other path, so the current into DIODE is the junction's.
* VPWR and VPB touch only wiring capacitance and are held at vdd.

vdiode diode 0 dc {vdd}
vpower vpwr 0 dc {vdd}
xdut diode 0 0 vpwr vpwr scsparefab__diode_2

.control
set num_threads=1
* gmin is 1e-18 S because the junction passes only about 1.5 fA at tt. It is
* set here, not by .option, because sign-off puts its own .option gmin ahead
* of the deck's, and $gmin reads that first one.
option gmin=1e-18
op
* ngspice puts gmin across the junction, so its current at DIODE's voltage
* comes off, and leak_fa is the junction's reverse current alone.
let leak_fa = (-i(vdiode) - $gmin * v(diode)) * 1e15
* Without the diode only gmin's current flows, and taking it off leaves a
* negative figure, so the run stops rather than print one.
if leak_fa le 0
  echo "diode: no reverse current at DIODE, so the netlist holds no diode"
  quit 1
end
print leak_fa
.endc
.end
