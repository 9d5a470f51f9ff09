* scsparefab__nor2_1: one unit n per input, p as two A-B stacks of unit width
.SUBCKT scsparefab__nor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP0 sp0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP1 Y B sp0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP2 Y B sp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP3 sp1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
