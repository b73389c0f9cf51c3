* charge_pump cut short: no .ends
.subckt charge_pump VDD VSS VBUS
X0 A1 ck1 cap_cmim l=70.71u w=70.71u
X1 A2 ck2 cap_cmim l=70.71u w=70.71u
X2 B1 ck2 cap_cmim l=70.71u w=70.71u
X3 B2 ck1 cap_cmim l=70.71u w=70.71u
Cw0 A1 VSS 4e-
