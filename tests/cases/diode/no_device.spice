* scsparefab__diode_2 with its wiring and no diode
.subckt scsparefab__diode_2 DIODE VGND VNB VPB VPWR
Cw0 DIODE VGND 1.0245e-16
.ends scsparefab__diode_2
