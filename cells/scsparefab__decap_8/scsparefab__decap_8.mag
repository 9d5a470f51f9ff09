magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 203
<< scnmos >>
rect 199 49 687 173
<< scpmoshvt >>
rect 49 302 537 495
<< ndiff >>
rect 29 29 180 49
rect 29 49 199 173
<< pdiff >>
rect 537 302 595 495
<< ndiffc >>
rect 39 43 73 77
rect 111 43 145 77
rect 39 115 73 149
rect 111 115 145 149
<< pdiffc >>
rect 551 323 585 357
rect 551 425 585 459
<< poly >>
rect 199 23 713 49
rect 687 49 713 173
rect 199 173 713 199
rect 583 199 713 215
rect 583 215 595 249
rect 629 215 667 249
rect 701 215 713 249
rect 583 249 713 267
rect 23 197 153 215
rect 23 215 35 249
rect 69 215 107 249
rect 141 215 153 249
rect 23 249 153 276
rect 23 276 537 302
rect 23 302 49 495
rect 23 495 537 521
<< polycont >>
rect 35 215 69 249
rect 107 215 141 249
rect 595 215 629 249
rect 667 215 701 249
<< locali >>
rect 0 -17 736 17
rect 29 17 155 267
rect 541 197 711 527
rect 0 527 736 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
<< metal1 >>
rect 0 -48 736 48
rect 0 496 736 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 305 60 339 94 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 305 450 339 484 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE SPACER
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 275 736 582
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NPC 0 193 736 271
string MASKHINTS_STDCELL 0 0 736 544
<< end >>
