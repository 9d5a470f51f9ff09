* Corner parameters of the stand-in kit
.param case_tox_corner = {3.45313324e-09+corner_factor*0.0}
