* scsparefab__diode_2: n+ diffusion to substrate diode on DIODE
.SUBCKT scsparefab__diode_2 DIODE VGND VNB VPB VPWR
*.PININFO DIODE:I VGND:I VNB:I VPB:I VPWR:I
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.46305 perim=2.73
.ENDS
