* nand2_1 A at fanout 3, every gate of the chain drawn out, for tests/fit.test
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25
.option gmin=1e-15

vsupply vdd 0 1.8
vramp ramp 0 pwl(0 0 1e-10 0 2e-10 1.8 1.6e-09 1.8 1.7e-09 0)

* shaping stage, the cell under test and the shaping stage's two other loads
xshape ramp vdd 0 0 vdd vdd dut_in scsparefab__nand2_1
xdut dut_in vdd 0 0 vdd vdd dut_out scsparefab__nand2_1
xother1 dut_in vdd 0 0 vdd vdd other1 scsparefab__nand2_1
xother2 dut_in vdd 0 0 vdd vdd other2 scsparefab__nand2_1
* three loads of the cell under test
xload1 dut_out vdd 0 0 vdd vdd load1 scsparefab__nand2_1
xload2 dut_out vdd 0 0 vdd vdd load2 scsparefab__nand2_1
xload3 dut_out vdd 0 0 vdd vdd load3 scsparefab__nand2_1
* three gates on every load and on every other load of the shaping stage
xload1_1 load1 vdd 0 0 vdd vdd load1_1 scsparefab__nand2_1
xload1_2 load1 vdd 0 0 vdd vdd load1_2 scsparefab__nand2_1
xload1_3 load1 vdd 0 0 vdd vdd load1_3 scsparefab__nand2_1
xload2_1 load2 vdd 0 0 vdd vdd load2_1 scsparefab__nand2_1
xload2_2 load2 vdd 0 0 vdd vdd load2_2 scsparefab__nand2_1
xload2_3 load2 vdd 0 0 vdd vdd load2_3 scsparefab__nand2_1
xload3_1 load3 vdd 0 0 vdd vdd load3_1 scsparefab__nand2_1
xload3_2 load3 vdd 0 0 vdd vdd load3_2 scsparefab__nand2_1
xload3_3 load3 vdd 0 0 vdd vdd load3_3 scsparefab__nand2_1
xother1_1 other1 vdd 0 0 vdd vdd other1_1 scsparefab__nand2_1
xother1_2 other1 vdd 0 0 vdd vdd other1_2 scsparefab__nand2_1
xother1_3 other1 vdd 0 0 vdd vdd other1_3 scsparefab__nand2_1
xother2_1 other2 vdd 0 0 vdd vdd other2_1 scsparefab__nand2_1
xother2_2 other2 vdd 0 0 vdd vdd other2_2 scsparefab__nand2_1
xother2_3 other2 vdd 0 0 vdd vdd other2_3 scsparefab__nand2_1

.control
set num_threads=1
tran 1p 3.1n 0 5p
meas tran rise TRIG v(dut_in) VAL=0.9 FALL=1 TARG v(dut_out) VAL=0.9 RISE=1
meas tran fall TRIG v(dut_in) VAL=0.9 RISE=1 TARG v(dut_out) VAL=0.9 FALL=1
echo "direct $&rise $&fall"
.endc
.end
