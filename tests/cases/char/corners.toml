kind = "cells"   # comment after a value

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
res = "typ"

[[spec]]
name = "between"
about = "a table that is not a corner, # with a hash"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6   # volts
temp = 100
