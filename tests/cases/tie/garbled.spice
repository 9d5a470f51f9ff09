* tiehilo_1 with a device line that ngspice cannot read, for tests/tie.test
.subckt scsparefab__tiehilo_1 HI LO VGND VNB VPB VPWR
X0 LO lo_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
X1 VPWR hi_gate HI
.ends scsparefab__tiehilo_1
