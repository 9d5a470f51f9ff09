* Corner parameters of the stand-in kit
.param case_cj = {1e-15+corner_factor*0.0} + process_mc_factor*GAUSS(0,0.025,1)
