* scsparefab__nand2_1: n as two A-B stacks of unit width, one unit p per input
.SUBCKT scsparefab__nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 sn0 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN1 Y A sn0 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN2 Y A sn1 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN3 sn1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
