magic
tech sky130A
magscale 1 2
timestamp 1766232000
use scsparefab__tiehilo_1  scsparefab__tiehilo_1_tie1
timestamp 1766232000
transform -1 0 368 0 1 0
box 0 0 368 544
use scsparefab__inv_2  scsparefab__inv_2_inv
timestamp 1766232000
transform 1 0 368 0 1 0
box 0 0 368 544
use scsparefab__tiehilo_1  scsparefab__tiehilo_1_tie2
timestamp 1766232000
transform -1 0 1104 0 1 0
box 0 0 368 544
use scsparefab__nand2_1  scsparefab__nand2_1_nand
timestamp 1766232000
transform -1 0 1748 0 1 0
box 0 0 644 544
use scsparefab__tap_1  scsparefab__tap_1_tap
timestamp 1766232000
transform 1 0 1748 0 1 0
box 0 0 92 544
use scsparefab__tiehilo_1  scsparefab__tiehilo_1_tie3
timestamp 1766232000
transform -1 0 2208 0 1 0
box 0 0 368 544
use scsparefab__fill_1  scsparefab__fill_1_fill
timestamp 1766232000
transform 1 0 2208 0 1 0
box 0 0 92 544
use scsparefab__aoi21_1  scsparefab__aoi21_1_aoi
timestamp 1766232000
transform 1 0 2300 0 1 0
box 0 0 736 544
use scsparefab__tiehilo_1  scsparefab__tiehilo_1_tie4
timestamp 1766232000
transform 1 0 3036 0 1 0
box 0 0 368 544
use scsparefab__decap_4  scsparefab__decap_4_decap
timestamp 1766232000
transform 1 0 3404 0 1 0
box 0 0 368 544
<< locali >>
rect 983 340 1400 374
rect 1366 250 1400 340
rect 1200 250 1234 340
rect 2232 143 2266 339
rect 2232 143 2489 177
rect 2455 143 2489 249
rect 375 197 409 374
rect 375 197 430 267
rect 2983 215 3017 339
rect 2087 305 2392 339
rect 2983 305 3157 339
rect 247 340 409 374
<< metal1 >>
rect 1748 -48 1840 48
rect 1748 496 1840 592
<< labels >>
flabel locali s 375 340 409 374 0 FreeSans 200 0 0 0 inv_a
flabel locali s 1366 340 1400 374 0 FreeSans 200 0 0 0 nand_ab
flabel locali s 2232 305 2266 339 0 FreeSans 200 0 0 0 aoi_a
flabel locali s 2983 305 3017 339 0 FreeSans 200 0 0 0 aoi_b1
flabel metal1 s 1777 -17 1811 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 1777 527 1811 561 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 3772 544
<< end >>
