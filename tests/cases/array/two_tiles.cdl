* Two tiles, for tests/array.test
.SUBCKT scsparefab__array_4x4 VGND VPWR
Xr0c0 VGND VPWR scsparefab__tile
Xr0c1 VGND VPWR scsparefab__tile
.ENDS
