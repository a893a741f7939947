.subckt inner D G S B
XM1 D G S B sg13_lv_pmos w=4u l=1u ng=2
.ends inner
.subckt outer A B
X1 A B A B inner
X2 A B A B inner
XC1 A B cap_cmim w=7u
+ l=7u
.ends outer
