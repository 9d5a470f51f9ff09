* Stand-in extracted diode: 1 fF of wiring on DIODE and 1 fF that is not
.subckt scsparefab__diode_2 DIODE VGND VNB VPB VPWR
X0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=6 area=2
Cw0 DIODE VGND 0.5f
Cw1 VPWR DIODE 5e-16
Cw2 VGND VPWR 1f
.ends scsparefab__diode_2
