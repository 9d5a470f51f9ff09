* Cross-coupled tie pair of the plan, powered up under a DC load on both outputs
.lib "sky130.lib.spice" tt
.option gmin=1e-15
vdd vpwr 0 pwl 0 0 1u 1.8 3u 1.8
xp hi lo vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15
xn lo hi 0 0 sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
rhi hi 0 1.6meg
rlo vpwr lo 1.6meg
.control
set num_threads=1
tran 1n 3u uic
meas tran hi_end find v(hi) at=3u
meas tran lo_end find v(lo) at=3u
.endc
.end
