magic
tech sky130A
magscale 1 2
timestamp 1766232000
<< poly >>
rect 23 197 153 267
<< polycont >>
rect 35 215 69 249
<< locali >>
rect 35 197 69 267
<< labels >>
flabel locali s 35 215 69 249 0 FreeSans 200 0 0 0 B
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
