* one stage of a starved ring in the form Magic extraction writes
.subckt stage IN SEL NEXT BIAS VDD VSS
X0 fast1 IN feed1n VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 stage1 SEL fast1 VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X2 NEXT stage1 feed2n VSS sg13_lv_nmos ad=0.17p pd=1.68u as=95f
+ ps=0.88u w=0.5u l=0.13u pre_layout=0
X3 NEXT stage1 feed2p VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 feed1n BIAS VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
Cw0 stage1 fast1 2e-16
Cw1 stage1 VSS 1.5e-15
Cw2 IN fast1 1e-16
Cw3 feed1n VSS 3e-16
Rfloat0 feed2n 0 1e15
.ends stage
