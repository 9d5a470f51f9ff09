magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< nwell >>
rect -38 261 222 582
<< pwell >>
rect 0 -17 184 203
<< ndiode >>
rect 29 29 155 55
rect 29 55 39 89
rect 73 55 111 89
rect 145 55 155 89
rect 29 89 155 127
rect 29 127 39 161
rect 73 127 111 161
rect 145 127 155 161
rect 29 161 155 176
<< ndiodec >>
rect 39 55 73 89
rect 111 55 145 89
rect 39 127 73 161
rect 111 127 145 161
<< locali >>
rect 0 -17 184 17
rect 19 55 165 489
rect 0 527 184 561
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
<< metal1 >>
rect 0 -48 184 48
rect 0 496 184 592
<< labels >>
flabel locali s 75 255 109 289 0 FreeSans 200 0 0 0 DIODE
port 1 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 121 -17 155 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 544
string LEFclass CORE ANTENNACELL
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 184 203
string MASKHINTS_PSDM 0 275 184 582
string MASKHINTS_HVTP 0 250 184 544
string MASKHINTS_STDCELL 0 0 184 544
<< end >>
