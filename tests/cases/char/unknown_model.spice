* scsparefab__inv_2 whose nfet names a model that the kit does not have
.subckt scsparefab__inv_2 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_nokit w=0.62 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ends scsparefab__inv_2
