* Global parameters of the stand-in kit
.param
+ case_cj_ratio = {case_cj/1e-15}
