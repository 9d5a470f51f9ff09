magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 203
<< scnmos >>
rect 135 49 165 173
rect 227 49 257 173
<< scpmoshvt >>
rect 135 302 165 495
rect 227 302 257 495
<< ndiff >>
rect 77 49 135 173
rect 165 49 227 173
rect 257 49 315 173
<< pdiff >>
rect 77 302 135 495
rect 165 302 227 495
rect 257 302 315 495
<< ndiffc >>
rect 87 94 121 128
rect 179 94 213 128
rect 271 94 305 128
<< pdiffc >>
rect 87 323 121 357
rect 87 425 121 459
rect 179 323 213 357
rect 179 425 213 459
rect 271 323 305 357
rect 271 425 305 459
<< poly >>
rect 135 23 165 49
rect 227 23 257 49
rect 135 173 165 197
rect 227 173 257 197
rect 23 197 165 267
rect 211 197 341 267
rect 135 267 165 302
rect 227 267 257 302
rect 135 495 165 521
rect 227 495 257 521
<< polycont >>
rect 35 215 69 249
rect 107 215 141 249
rect 223 215 257 249
rect 295 215 329 249
<< locali >>
rect 0 -17 368 17
rect 179 17 213 146
rect 87 76 121 197
rect 271 76 305 146
rect 35 197 141 267
rect 223 197 329 267
rect 271 267 305 477
rect 87 305 121 477
rect 179 305 213 527
rect 0 527 368 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 48
rect 0 496 368 592
<< labels >>
flabel locali s 87 323 121 357 0 FreeSans 200 0 0 0 HI
port 1 nsew signal output
flabel locali s 271 94 305 128 0 FreeSans 200 0 0 0 LO
port 2 nsew signal output
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 275 368 582
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 193 368 271
string MASKHINTS_STDCELL 0 0 368 544
<< end >>
