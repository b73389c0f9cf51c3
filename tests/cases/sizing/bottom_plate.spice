* charge_pump with B2 on the bottom plate of its units
.subckt charge_pump VDD VSS VBUS
X0 A1 ck1 cap_cmim l=70.71u w=70.71u
X1 A2 ck2 cap_cmim l=70.71u w=70.71u
X2 B1 ck2 cap_cmim l=70.71u w=70.71u
X3 ck1 B2 cap_cmim l=70.71u w=70.71u
Cw0 B2 VSS 4e-13
.ends charge_pump
