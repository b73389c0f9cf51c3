* a device line without ad
.subckt no_drain_area IN OUT VSS
X0 OUT IN VSS VSS sg13_lv_nmos pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
.ends no_drain_area
