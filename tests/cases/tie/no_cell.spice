* Netlist of another cell, for tests/tie.test
.subckt scsparefab__other_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ends scsparefab__other_1
