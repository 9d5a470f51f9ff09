magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 203
<< scnmos >>
rect 311 49 341 173
rect 439 49 469 173
<< scpmoshvt >>
rect 87 302 117 495
rect 199 302 229 495
rect 363 302 393 495
rect 455 302 485 495
<< ndiff >>
rect 253 49 311 173
rect 341 49 439 173
rect 469 49 527 173
<< pdiff >>
rect 29 302 87 495
rect 117 302 199 495
rect 229 302 363 495
rect 393 302 455 495
rect 485 302 543 495
<< ndiffc >>
rect 263 94 297 128
rect 355 94 389 128
rect 483 94 517 128
<< pdiffc >>
rect 39 323 73 357
rect 39 425 73 459
rect 243 323 277 357
rect 315 323 349 357
rect 499 323 533 357
rect 499 425 533 459
<< poly >>
rect 311 23 341 49
rect 439 23 469 49
rect 311 173 341 197
rect 439 173 469 197
rect 23 197 153 267
rect 199 197 393 267
rect 439 197 569 267
rect 87 267 117 302
rect 199 267 229 302
rect 363 267 393 302
rect 455 267 485 302
rect 87 495 117 521
rect 199 495 229 521
rect 363 495 393 521
rect 455 495 485 521
<< polycont >>
rect 35 215 69 249
rect 107 215 141 249
rect 211 215 245 249
rect 283 215 317 249
rect 451 215 485 249
rect 523 215 557 249
<< locali >>
rect 0 -17 644 17
rect 263 17 297 146
rect 483 17 517 146
rect 355 76 389 323
rect 225 323 389 357
rect 35 197 145 267
rect 211 197 317 267
rect 427 197 557 267
rect 111 267 145 425
rect 427 267 461 425
rect 111 425 461 459
rect 39 305 73 527
rect 499 305 533 527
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
flabel locali s 35 215 69 249 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 211 215 245 249 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 355 215 389 249 0 FreeSans 200 0 0 0 Y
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
