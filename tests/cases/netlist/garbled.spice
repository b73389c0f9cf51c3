.subckt switch D G S B
X0 D G S B sg13_lv_nmos w=5u l=0.13u
Q1 D G S npn
.ends switch
