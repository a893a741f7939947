.subckt one D G S B
XM1 D G S B sg13_lv_nmos w=1u l=2u
.ends one
