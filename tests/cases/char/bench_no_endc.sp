decap_4 bench with its control block cut short
vsupply vpwr 0 dc {vdd}
xdut 0 0 vpwr vpwr scsparefab__decap_4
.control
op
let leak_fa = -i(vsupply) * 1e15
print leak_fa
