* scsparefab__inv_2 whose devices drive an inner node, so Y stays low
.subckt scsparefab__inv_2 A VGND VNB VPB VPWR Y
X0 VGND A inner VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
X1 inner A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
R0 Y VGND 1k
.ends scsparefab__inv_2
