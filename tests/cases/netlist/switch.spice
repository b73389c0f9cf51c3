* a flat subcircuit in the form Magic extraction writes
.subckt switch D G S B
X0 D G S B sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p
+ ps=10.68u w=5u l=0.13u
Cw0 D G 1.5e-16
Rfloat0 untied_substrate 0 1e15
.ends switch
