* the drawn cell reached through an include (written for the results-table tests)
.include top.spice
Xdut in out top
