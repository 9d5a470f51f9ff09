* scsparefab__aoi21_1: n as two A1-A2 stacks and one B1 device of unit width, p as two fingers per input
.SUBCKT scsparefab__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMN0 sn0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN1 Y A1 sn0 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN2 Y A1 sn1 VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN3 sn1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMN4 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP0 sp A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP1 sp A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP2 sp A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP3 sp A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP4 Y B1 sp VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP5 Y B1 sp VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
.ENDS
