# Stand-in configuration whose [spice] include names the stand-in diode
[spice]
options = "gmin=1e-15"
include = ["tests/cases/nwell/diode.spice"]

[routed]
include = ["tests/cases/nwell/absent.spice"]
