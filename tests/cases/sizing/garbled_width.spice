* charge_pump with a cap_cmim width that lost its unit, which reads as metres
.subckt charge_pump VDD VSS VBUS
X0 A1 ck1 cap_cmim l=70.71u w=70.71u
X1 A2 ck2 cap_cmim l=70.71u w=70.71u
X2 B1 ck2 cap_cmim l=70.71u w=70.71
X3 B2 ck1 cap_cmim l=70.71u w=70.71u
.ends charge_pump
