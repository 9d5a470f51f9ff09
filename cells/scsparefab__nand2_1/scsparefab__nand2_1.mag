magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 203
<< scnmos >>
rect 87 49 117 173
rect 229 49 259 173
rect 321 49 351 173
rect 413 49 443 173
<< scpmoshvt >>
rect 321 302 351 495
rect 413 302 443 495
<< ndiff >>
rect 29 49 87 173
rect 117 49 229 173
rect 259 49 321 173
rect 351 49 413 173
rect 443 49 501 173
<< pdiff >>
rect 259 302 321 495
rect 351 302 413 495
rect 443 302 501 495
<< ndiffc >>
rect 39 94 73 128
rect 273 129 307 163
rect 457 94 491 128
<< pdiffc >>
rect 273 361 307 395
rect 273 433 307 467
rect 365 323 399 357
rect 365 425 399 459
rect 457 323 491 357
rect 457 425 491 459
<< poly >>
rect 87 23 117 49
rect 229 23 259 49
rect 321 23 351 49
rect 413 23 443 49
rect 87 173 117 197
rect 229 173 259 197
rect 321 173 351 197
rect 413 173 443 197
rect 23 197 117 267
rect 171 197 351 267
rect 397 197 527 267
rect 321 267 351 302
rect 413 267 443 302
rect 321 495 351 521
rect 413 495 443 521
<< polycont >>
rect 35 215 69 249
rect 183 215 217 249
rect 409 215 443 249
rect 481 215 515 249
<< locali >>
rect 0 -17 552 17
rect 39 17 73 146
rect 457 17 491 146
rect 111 55 399 89
rect 111 89 145 197
rect 35 197 145 267
rect 365 89 399 215
rect 365 215 533 249
rect 183 197 217 391
rect 255 129 325 163
rect 273 163 307 287
rect 273 287 399 321
rect 365 321 399 477
rect 255 361 325 527
rect 457 305 491 527
rect 0 527 552 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
<< metal1 >>
rect 0 -48 552 48
rect 0 496 552 592
<< labels >>
flabel locali s 183 215 217 249 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 481 215 515 249 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 273 215 307 249 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 275 552 582
string MASKHINTS_HVTP 0 250 552 544
string MASKHINTS_NPC 0 195 552 269
string MASKHINTS_STDCELL 0 0 552 544
<< end >>
