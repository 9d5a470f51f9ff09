magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 130 582
<< psubdiff >>
rect 29 65 63 168
<< nsubdiff >>
rect 29 306 63 479
<< psubdiffcont >>
rect 29 99 63 133
<< nsubdiffcont >>
rect 29 332 63 366
rect 29 420 63 454
<< locali >>
rect 0 -17 92 17
rect 29 17 63 151
rect 29 314 63 527
rect 0 527 92 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
<< metal1 >>
rect 0 -48 92 48
rect 0 496 92 592
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_PSDM 0 38 92 195 0 506 92 582
string MASKHINTS_NSDM 0 -38 92 38 0 279 92 506
string MASKHINTS_HVTP 0 250 92 544
string MASKHINTS_STDCELL 0 0 92 544
<< end >>
