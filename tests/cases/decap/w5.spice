* Stand-in extracted decap, nfet of w=5
.subckt case_decap VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=5 l=1
Cw0 VGND VPWR 0.5e-15
Cw1 VNB VPB 0.3e-15
Cw2 VGND VNB 1e-15
.ends
