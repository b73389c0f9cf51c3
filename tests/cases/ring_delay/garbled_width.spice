* a device whose width is not a number
.subckt garbled IN OUT VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5x l=0.13u pre_layout=0
.ends garbled
