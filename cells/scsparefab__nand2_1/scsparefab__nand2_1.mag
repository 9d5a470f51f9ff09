magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 203
<< scnmos >>
rect 87 49 117 173
rect 199 49 229 173
rect 291 49 321 173
rect 484 49 514 173
<< scpmoshvt >>
rect 123 302 153 495
rect 215 302 245 495
<< ndiff >>
rect 29 49 87 173
rect 117 49 199 173
rect 229 49 291 173
rect 321 49 484 173
rect 514 49 572 173
<< pdiff >>
rect 65 302 123 495
rect 153 302 215 495
rect 245 302 303 495
<< ndiffc >>
rect 39 94 73 128
rect 243 127 277 161
rect 528 94 562 128
<< pdiffc >>
rect 75 323 109 357
rect 75 425 109 459
rect 167 323 201 357
rect 167 425 201 459
rect 259 323 293 357
rect 259 425 293 459
<< poly >>
rect 87 23 117 49
rect 199 23 229 49
rect 291 23 321 49
rect 484 23 514 49
rect 87 173 117 197
rect 199 173 229 197
rect 291 173 321 197
rect 484 173 514 197
rect 23 197 153 267
rect 199 197 430 267
rect 476 197 606 267
rect 123 267 153 302
rect 215 267 245 302
rect 123 495 153 521
rect 215 495 245 521
<< polycont >>
rect 35 215 69 249
rect 107 215 141 249
rect 312 215 346 249
rect 384 215 418 249
rect 488 215 522 249
rect 560 215 594 249
<< locali >>
rect 0 -17 644 17
rect 39 17 73 146
rect 528 17 562 146
rect 111 55 490 89
rect 111 89 145 197
rect 456 89 490 197
rect 35 197 145 267
rect 456 197 594 267
rect 312 197 418 267
rect 183 127 295 161
rect 183 161 217 340
rect 167 305 201 477
rect 75 305 109 527
rect 259 305 293 527
rect 0 527 644 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
<< metal1 >>
rect 0 -48 644 48
rect 0 496 644 592
<< labels >>
flabel locali s 384 215 418 249 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 560 215 594 249 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 183 215 217 249 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 275 644 582
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_NPC 0 193 644 271
string MASKHINTS_STDCELL 0 0 644 544
<< end >>
