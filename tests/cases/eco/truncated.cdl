* scsparefab__array_4x4 with no .ENDS, for tests/eco.test: 4 rows of 4 spare tiles, rows 1 and 3 flipped, joined by met2 straps
.include "scsparefab__tile.cdl"
.SUBCKT scsparefab__array_4x4 VGND VPWR
*.PININFO VGND:I VPWR:I
Xr0c0 VGND VPWR scsparefab__tile
Xr0c1 VGND VPWR scsparefab__tile
Xr0c2 VGND VPWR scsparefab__tile
Xr0c3 VGND VPWR scsparefab__tile
Xr1c0 VGND VPWR scsparefab__tile
Xr1c1 VGND VPWR scsparefab__tile
Xr1c2 VGND VPWR scsparefab__tile
Xr1c3 VGND VPWR scsparefab__tile
Xr2c0 VGND VPWR scsparefab__tile
Xr2c1 VGND VPWR scsparefab__tile
Xr2c2 VGND VPWR scsparefab__tile
Xr2c3 VGND VPWR scsparefab__tile
Xr3c0 VGND VPWR scsparefab__tile
Xr3c1 VGND VPWR scsparefab__tile
Xr3c2 VGND VPWR scsparefab__tile
Xr3c3 VGND VPWR scsparefab__tile
