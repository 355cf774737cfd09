* wiring only (written for the results-table tests)
.subckt top IN OUT
Xa IN OUT amp
.ends top
