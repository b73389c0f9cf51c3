* one NMOS, with only its gate on IN and only its drain on OUT
.subckt single IN OUT VSS
X0 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends single
