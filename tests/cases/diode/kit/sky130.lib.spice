* Small stand-in for the kit's combined library, for tests/diode.test
.lib tt
.param corner_factor=1
.endl tt
