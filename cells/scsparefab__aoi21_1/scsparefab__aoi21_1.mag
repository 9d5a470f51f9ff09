magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 203
<< scnmos >>
rect 91 49 121 173
rect 183 49 213 173
rect 275 49 305 173
rect 367 49 397 173
rect 459 49 489 173
<< scpmoshvt >>
rect 91 302 121 495
rect 183 302 213 495
rect 275 302 305 495
rect 367 302 397 495
rect 459 302 489 495
rect 551 302 581 495
<< ndiff >>
rect 29 49 91 173
rect 121 49 183 173
rect 213 49 275 173
rect 305 49 367 173
rect 397 49 459 173
rect 489 49 547 173
<< pdiff >>
rect 29 302 91 495
rect 121 302 183 495
rect 213 302 275 495
rect 305 302 367 495
rect 397 302 459 495
rect 489 302 551 495
rect 581 302 643 495
<< ndiffc >>
rect 43 59 77 93
rect 227 94 261 128
rect 411 59 445 93
rect 503 94 537 128
<< pdiffc >>
rect 43 379 77 413
rect 43 451 77 485
rect 135 379 169 413
rect 135 451 169 485
rect 227 379 261 413
rect 227 451 261 485
rect 319 379 353 413
rect 319 451 353 485
rect 411 379 445 413
rect 411 451 445 485
rect 503 323 537 357
rect 503 425 537 459
rect 595 379 629 413
rect 595 451 629 485
<< poly >>
rect 91 23 121 49
rect 183 23 213 49
rect 275 23 305 49
rect 367 23 397 49
rect 459 23 489 49
rect 91 173 121 197
rect 183 173 213 197
rect 275 173 305 197
rect 367 173 397 197
rect 459 173 489 197
rect 33 197 121 267
rect 175 197 305 267
rect 355 197 413 267
rect 459 197 711 267
rect 91 267 121 302
rect 183 267 213 302
rect 275 267 305 302
rect 367 267 397 302
rect 459 267 489 302
rect 551 267 581 302
rect 91 495 121 521
rect 183 495 213 521
rect 275 495 305 521
rect 367 495 397 521
rect 459 495 489 521
rect 551 495 581 521
<< polycont >>
rect 45 215 79 249
rect 187 215 221 249
rect 259 215 293 249
rect 367 215 401 249
rect 593 215 627 249
rect 665 215 699 249
<< locali >>
rect 0 -17 736 17
rect 25 17 95 93
rect 393 17 463 93
rect 227 76 261 131
rect 227 131 537 165
rect 503 76 537 131
rect 503 165 537 477
rect 27 215 97 249
rect 169 215 311 249
rect 349 215 419 249
rect 575 215 717 249
rect 27 249 61 287
rect 367 249 401 287
rect 27 287 401 321
rect 135 361 169 527
rect 319 361 353 527
rect 25 379 95 485
rect 209 379 279 485
rect 393 379 463 485
rect 577 379 647 485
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
rect 43 415 77 449
rect 227 415 261 449
rect 411 415 445 449
rect 595 415 629 449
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
rect 29 407 643 457
rect 0 496 736 592
<< labels >>
flabel locali s 187 215 221 249 0 FreeSans 200 0 0 0 A1
port 1 nsew signal input
flabel locali s 45 215 79 249 0 FreeSans 200 0 0 0 A2
port 2 nsew signal input
flabel locali s 593 215 627 249 0 FreeSans 200 0 0 0 B1
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 503 215 537 249 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 275 736 582
string MASKHINTS_HVTP 0 250 736 544
string MASKHINTS_NPC 0 193 736 271
string MASKHINTS_STDCELL 0 0 736 544
<< end >>
