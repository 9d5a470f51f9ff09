# No include list in [spice]
[spice]
options = "gmin=1e-15"

[other]
include = ["tests/cases/nwell/diode.spice"]
