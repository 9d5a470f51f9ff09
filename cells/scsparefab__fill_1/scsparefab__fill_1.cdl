* scsparefab__fill_1: rails and wells only
.SUBCKT scsparefab__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
