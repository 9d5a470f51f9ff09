* Stand-in model library with empty tt and ss sections
.lib tt
.endl
.lib ss
.endl
