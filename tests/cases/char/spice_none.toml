include = "signoff/scsparefab.limits.toml"

[library]
cells = ["scsparefab__decap_4"]
