* In place of xp. hi_deep_first.sp with the two excursions of each output
* swapped. HI enters its band last at VPWR 1.249322 V and LO at 1.2285 V.
vhp hp 0 pwl 0 0 0.2u 0.342 0.25u 0.36 0.3u 0.513 0.6u 1.026 0.65u 0.585 0.7u 1.197 1u 1.71 4u 1.71
vlp lp 0 pwl 0 0 0.2u 0.018 0.25u 0.225 0.3u 0.027 0.6u 0.054 0.65u 0.234 0.7u 0.063 1u 0.09 4u 0.09
