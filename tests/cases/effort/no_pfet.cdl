* inv_2 with its pfets left out
.SUBCKT scsparefab__inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
.ENDS
