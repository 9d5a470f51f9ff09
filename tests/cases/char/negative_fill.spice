* fill_1 with a 1 nA source that pushes current back into VPWR, so its supply current is negative
.subckt scsparefab__fill_1 VGND VNB VPB VPWR
ineg VGND VPWR 1n
.ends
