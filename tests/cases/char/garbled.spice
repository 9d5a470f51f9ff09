* scsparefab__inv_2 cut short: no .ends line
.subckt scsparefab__inv_2 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1798 pd=1.82 as=0.0961 ps=0.93 w=0.62 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14957 pd=1.275 as=0.27985 ps=2.51 w=0.965 l=0.15
