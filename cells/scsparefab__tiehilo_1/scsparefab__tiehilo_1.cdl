* scsparefab__tiehilo_1: each output device gated from a diode-held internal node
.SUBCKT scsparefab__tiehilo_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
XMN0 hi_gate hi_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP0 HI hi_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMP1 lo_gate lo_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.965 l=0.15
XMN1 LO lo_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
.ENDS
