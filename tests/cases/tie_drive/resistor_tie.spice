* Stand-in for tiehilo_1 in tests of the drive bench's measures, HI and LO through resistors
.subckt scsparefab__tiehilo_1 HI LO VGND VNB VPB VPWR
rhi VPWR HI 5k
rlo LO VGND 2k
.ends
