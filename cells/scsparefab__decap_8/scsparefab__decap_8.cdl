* scsparefab__decap_8: MOS decoupling capacitors, each with its diffusion on one side of the gate
.SUBCKT scsparefab__decap_8 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=2.44
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=2.44
.ENDS
