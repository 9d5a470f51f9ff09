* Small stand-in for the kit's combined library, for tests/decap.test
.lib tt
.param corner_factor=1
.endl tt

.lib ss
.param corner_factor=2
.endl ss
