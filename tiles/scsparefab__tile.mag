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
transform 1 0 1104 0 1 0
box 0 0 552 544
use scsparefab__tap_1  scsparefab__tap_1_tap
timestamp 1766232000
transform 1 0 1656 0 1 0
box 0 0 92 544
use scsparefab__tiehilo_1  scsparefab__tiehilo_1_tie3
timestamp 1766232000
transform -1 0 2116 0 1 0
box 0 0 368 544
use scsparefab__fill_1  scsparefab__fill_1_fill
timestamp 1766232000
transform 1 0 2116 0 1 0
box 0 0 92 544
use scsparefab__aoi21_1  scsparefab__aoi21_1_aoi
timestamp 1766232000
transform 1 0 2208 0 1 0
box 0 0 736 544
use scsparefab__tiehilo_1  scsparefab__tiehilo_1_tie4
timestamp 1766232000
transform 1 0 2944 0 1 0
box 0 0 368 544
use scsparefab__decap_4  scsparefab__decap_4_decap
timestamp 1766232000
transform 1 0 3312 0 1 0
box 0 0 368 544
<< locali >>
rect 2140 143 2174 339
rect 2140 143 2397 177
rect 2363 143 2397 249
rect 375 197 409 374
rect 375 197 430 267
rect 2891 215 2925 339
rect 1139 230 1173 374
rect 1995 305 2300 339
rect 2891 305 3065 339
rect 247 340 409 374
rect 983 340 1173 374
rect 1173 340 1321 374
<< metal1 >>
rect 1656 -48 1748 48
rect 1656 496 1748 592
<< labels >>
flabel locali s 375 340 409 374 0 FreeSans 200 0 0 0 inv_a
flabel locali s 1139 340 1173 374 0 FreeSans 200 0 0 0 nand_ab
flabel locali s 2140 305 2174 339 0 FreeSans 200 0 0 0 aoi_a
flabel locali s 2891 305 2925 339 0 FreeSans 200 0 0 0 aoi_b1
flabel metal1 s 1685 -17 1719 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 1685 527 1719 561 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 3680 544
<< end >>
