* sky130_fd_sc_hd__conb_1 in the tiehilo_1 bench, for comparison

xdut 0 0 vpwr vpwr hi lo sky130_fd_sc_hd__conb_1

* Supply ramp with both loads already connected
vpwr vpwr 0 pwl 0 0 1u {vdd} 3u {vdd}

* Each load draws 1 uA with its output 50 mV from the rail, the limit, and
* a little more at any better level. A resistor cannot drive an output
* beyond the rails while the supply is still low, which a current source would.
rhi hi 0 {({vdd}-0.05)/1u}
rlo vpwr lo {({vdd}-0.05)/1u}

* Levels 2 us after the ramp, as in the tiehilo_1 bench
.control
set num_threads=1
tran 2n 3u
let hi_drop = (v(vpwr) - v(hi))*1000
let lo_level = v(lo)*1000
meas tran hi_drop_mv find hi_drop at=3u
meas tran lo_mv find lo_level at=3u
.endc
.end
