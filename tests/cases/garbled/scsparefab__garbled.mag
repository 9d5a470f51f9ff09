* A netlist saved under a layout's name
.SUBCKT scsparefab__garbled VGND VNB VPB VPWR
.ENDS
