* Stand-in extracted decap with wiring only
.subckt case_decap VGND VNB VPB VPWR
Cw0 VGND VPWR 0.5e-15
.ends
