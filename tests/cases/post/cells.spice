* cells of the stress case
.subckt leaf D G S B
XM1 D G S B sg13_lv_nmos w=1u l=1u
.ends leaf
.subckt other A B
XM2 A B 0 0 sg13_hv_nmos w=1u
+ l=1u
.ends other
