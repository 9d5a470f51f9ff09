Stand-in bench without an n-well diode, for tests/array.test
vsupply vpwr 0 dc 1.8
.end
