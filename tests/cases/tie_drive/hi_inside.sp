* In place of xp. HI stays at 0.95 of VPWR and is never outside its band.
* LO stays at half of VPWR to the end of the ramp and enters its band only
* at 1.1 us.
vhp hp 0 pwl 0 0 1u 1.71 4u 1.71
vlp lp 0 pwl 0 0 1u 0.9 1.1u 0.09 4u 0.09
