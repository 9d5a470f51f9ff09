# One corner and one spec row
kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "case_capacitance"
figure = "case.c_ff"
cell = "scsparefab__inv_2"
min = 11.8
unit = "fF"
about = "a row for the bench figures"
