* scsparefab__diode_2, cut off before its .ends
.subckt scsparefab__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.73 area=0.46305
