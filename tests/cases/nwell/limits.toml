# Two corners, one at the stand-in diode's reference temperature
[[corner]]
name = "tt_030C_1v80"
process = "tt"
vdd = 1.8
temp = 30

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
