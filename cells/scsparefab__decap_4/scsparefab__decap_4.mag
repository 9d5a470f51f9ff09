magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 203
<< scnmos >>
rect 127 49 319 173
<< scpmoshvt >>
rect 49 302 241 495
<< ndiff >>
rect 29 29 108 49
rect 29 49 127 173
<< pdiff >>
rect 241 302 299 495
<< ndiffc >>
rect 39 43 73 77
rect 39 115 73 149
<< pdiffc >>
rect 255 323 289 357
rect 255 425 289 459
<< poly >>
rect 127 23 345 49
rect 319 49 345 173
rect 127 173 345 199
rect 287 199 345 215
rect 287 215 299 249
rect 333 215 345 249
rect 287 249 345 267
rect 23 197 81 215
rect 23 215 35 249
rect 69 215 81 249
rect 23 249 81 276
rect 23 276 241 302
rect 23 302 49 495
rect 23 495 241 521
<< polycont >>
rect 299 215 333 249
rect 35 215 69 249
<< locali >>
rect 0 -17 368 17
rect 29 17 83 267
rect 245 197 343 527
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
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 121 60 155 94 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 121 450 155 484 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE SPACER
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 275 368 582
string MASKHINTS_HVTP 0 250 368 544
string MASKHINTS_NPC 0 193 368 271
string MASKHINTS_STDCELL 0 0 368 544
<< end >>
