.subckt bad D G S B
XM1 D G S B sg13_lv_nmos w=1q l=2u
.ends bad
