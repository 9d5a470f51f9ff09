* In place of xp. VPWR ramps to 1.8 V in 1 us. HI falls outside its band
* to half of VPWR at 0.25 us and to 0.8 of VPWR at 0.65 us, and enters it
* for the last time at VPWR 1.2285 V. LO leaves its band at 0.2 and 0.5 of
* VPWR, in the other order, and enters it last at VPWR 1.249322 V.
vhp hp 0 pwl 0 0 0.2u 0.342 0.25u 0.225 0.3u 0.513 0.6u 1.026 0.65u 0.936 0.7u 1.197 1u 1.71 4u 1.71
vlp lp 0 pwl 0 0 0.2u 0.018 0.25u 0.09 0.3u 0.027 0.6u 0.054 0.65u 0.585 0.7u 0.063 1u 0.09 4u 0.09
