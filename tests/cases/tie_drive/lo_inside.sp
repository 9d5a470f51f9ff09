* In place of xp. hi_inside.sp with the outputs' roles swapped. LO stays at
* 0.05 of VPWR, and HI stays at half of VPWR to the end of the ramp.
vhp hp 0 pwl 0 0 1u 0.9 1.1u 1.71 4u 1.71
vlp lp 0 pwl 0 0 1u 0.09 4u 0.09
