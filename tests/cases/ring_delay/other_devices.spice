* a resistor and a well, whose capacitance the hand check does not know
.subckt other_devices A B WELL VSS
X0 A B VSS rppd l=10u w=0.5u
X1 B A VSS WELL sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
.ends other_devices
