* charge_pump with a line of no element kind the reader knows
.subckt charge_pump VDD VSS VBUS
X0 A1 ck1 cap_cmim l=70.71u w=70.71u
X1 A2 ck2 cap_cmim l=70.71u w=70.71u
X2 B1 ck2 cap_cmim l=70.71u w=70.71u
X3 B2 ck1 cap_cmim l=70.71u w=70.71u
Q1 A1 B1 VSS npn13G2
.ends charge_pump
