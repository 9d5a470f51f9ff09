* tiehilo_1 with its inner nets under other names, for tests/tie.test
.subckt scsparefab__tiehilo_1 HI LO VGND VNB VPB VPWR
X0 LO n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
X1 VPWR n1 HI VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
X2 VGND n1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
X3 n2 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ends scsparefab__tiehilo_1
