* Global parameters of the stand-in kit
.param
+ case_tox_nom = 3.45313324e-09
+ case_tox_ratio = {case_tox_corner/case_tox_nom}
