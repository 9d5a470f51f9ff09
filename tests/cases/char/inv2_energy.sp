* inv_2 supply energy per output edge, apart from the characteriser
* The test replaces @LIB@ and @NETLIST@. Input slew 0.05 ns (20-80 %), so the
* full ramp takes 0.05 / 0.6 ns, and the load is 5 fF.
.lib "@LIB@" tt
.include "@NETLIST@"
.temp 25
.option gmin=1e-15
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 1.8 1n 1.8 1.0833333n 0 6n 0 6.0833333n 1.8)
xdut a vgnd vnb vpb vpwr y scsparefab__inv_2
cy y 0 5f
.control
set num_threads=1
tran 0.5p 11n
meas tran rise_vpwr INTEG i(vpwr) FROM=1n TO=6n
meas tran rise_vpb INTEG i(vpb) FROM=1n TO=6n
meas tran fall_vpwr INTEG i(vpwr) FROM=6n TO=11n
meas tran fall_vpb INTEG i(vpb) FROM=6n TO=11n
echo "charges $&rise_vpwr $&rise_vpb $&fall_vpwr $&fall_vpb"
.endc
.end
