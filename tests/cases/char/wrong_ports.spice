* scsparefab__inv_2 with its output named Z
.subckt scsparefab__inv_2 A VGND VNB VPB VPWR Z
X0 VGND A Z VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
X1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ends scsparefab__inv_2
