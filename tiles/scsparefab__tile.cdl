* scsparefab__tile: spare inv_2, nand2_1 and aoi21_1 with every input tied high, tap, fill and decap
.SUBCKT scsparefab__tile VGND VPWR
*.PININFO VGND:I VPWR:I
Xtie1 inv_a tie1_lo VGND VGND VPWR VPWR scsparefab__tiehilo_1
Xinv inv_a VGND VGND VPWR VPWR inv_y scsparefab__inv_2
Xtie2 nand_ab tie2_lo VGND VGND VPWR VPWR scsparefab__tiehilo_1
Xnand nand_ab nand_ab VGND VGND VPWR VPWR nand_y scsparefab__nand2_1
Xtap VGND VPWR scsparefab__tap_1
Xtie3 aoi_a tie3_lo VGND VGND VPWR VPWR scsparefab__tiehilo_1
Xfill VGND VGND VPWR VPWR scsparefab__fill_1
Xaoi aoi_a aoi_a aoi_b1 VGND VGND VPWR VPWR aoi_y scsparefab__aoi21_1
Xtie4 aoi_b1 tie4_lo VGND VGND VPWR VPWR scsparefab__tiehilo_1
Xdecap VGND VGND VPWR VPWR scsparefab__decap_4
.ENDS
