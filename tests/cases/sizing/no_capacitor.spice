* charge_pump whose B2 has lost its cap_cmim units
.subckt charge_pump VDD VSS VBUS
X0 A1 ck1 cap_cmim l=70.71u w=70.71u
X1 A2 ck2 cap_cmim l=70.71u w=70.71u
X2 B1 ck2 cap_cmim l=70.71u w=70.71u
X3 VDD A1 B1 VDD sg13_lv_nmos w=5u l=0.13u
X4 MB A2 B2 MB sg13_lv_nmos w=5u l=0.13u
Cw0 B2 VSS 4e-13
Cw1 B2__B2n1 untied_substrate 2.1e-14
R0 B2 B2__B2n1 2.0
Rfloat0 untied_substrate 0 1e15
.ends charge_pump
