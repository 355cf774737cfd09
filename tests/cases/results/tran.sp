* no drawn cell: an amplifier written out here (written for the results-table tests)
.include missing.spice
R1 in out 1k
* a comment that names amp is not an instance of it
