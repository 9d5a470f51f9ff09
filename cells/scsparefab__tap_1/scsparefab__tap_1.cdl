* scsparefab__tap_1: the n-well is tied to VPWR and the substrate to VGND inside the cell
.SUBCKT scsparefab__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS
