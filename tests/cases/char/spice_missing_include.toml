include = "signoff/scsparefab.limits.toml"

[spice]
options = "gmin=1e-15"
include = ["$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/nokit_diode.model.spice"]

[[bench]]
name = "decap4"
deck = "benches/decap4.sp"
