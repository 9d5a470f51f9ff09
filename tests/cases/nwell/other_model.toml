# The included card holds another model than the n-well diode's
[spice]
include = ["tests/cases/decap/diode.spice"]
