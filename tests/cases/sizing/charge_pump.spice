* charge_pump in the form that Magic's rc extraction and signoff give; written
* for the sizing tests. A1, B1, B2 and the clock net ck1 come in pieces. Each
* transfer switch is one device of its full width, with its fingers in ng.
.subckt charge_pump VDD VSS VBUS VCLK CLK
X0 A1 ck1 cap_cmim l=70.71u w=70.71u
X1 A1 ck1 cap_cmim l=70.71u w=70.71u
X2 A1__A1n1 ck1__ck1n1 cap_cmim l=70.71u w=70.71u
X3 A1__A1n2 ck1__ck1n1 cap_cmim l=70.71u w=70.71u
X4 A2 ck2 cap_cmim l=70.71u w=70.71u
X5 A2 ck2 cap_cmim l=70.71u w=70.71u
X6 A2 ck2 cap_cmim l=70.71u w=70.71u
X7 A2 ck2 cap_cmim l=70.71u w=70.71u
X8 B1 ck2 cap_cmim l=70.71u w=70.71u
X9 B1 ck2 cap_cmim l=70.71u w=70.71u
X10 B1__B1n1 ck2 cap_cmim l=70.71u w=70.71u
X11 B1__B1n1 ck2 cap_cmim l=70.71u w=70.71u
X12 B2 ck1 cap_cmim l=70.71u w=70.71u
X13 B2 ck1 cap_cmim l=70.71u w=70.71u
X14 B2__B2n1 ck1__ck1n2 cap_cmim l=70.71u w=70.71u
X15 B2__B2n2 ck1__ck1n2 cap_cmim l=70.71u w=70.71u
X16 MA VSS cap_cmim l=36.5u w=36.5u
X17 MB VSS cap_cmim l=36.5u w=36.5u
X18 XA ck4 cap_cmim l=18.25u w=18.25u
X19 YB ck3 cap_cmim l=18.25u w=18.25u
X20 VDD B1 A1 VDD sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p
+ ps=10.68u w=20u l=0.13u ng=4 pre_layout=0
X21 A1 XA MA NWA sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.13u ng=8 pre_layout=0
X22 MA B2 A2 MA sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=20u l=0.13u ng=4 pre_layout=0
X23 MA A1 XA MA sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0
X24 A2 XOA VBUS NWO sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.13u ng=8 pre_layout=0
X25 VDD A1 B1 VDD sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=20u l=0.13u ng=4 pre_layout=0
X26 B1 YB MB NWB sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.13u ng=8 pre_layout=0
X27 MB A2 B2 MB sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=20u l=0.13u ng=4 pre_layout=0
X28 B2 YOB VBUS NWP sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=40u l=0.13u ng=8 pre_layout=0
R0 A1 A1__A1n1 2.31
R1 A1__A1n1 A1__A1n2 1.7
R2 B1 B1__B1n1 3.2
R3 B2 B2__B2n1 2.0
R4 B2__B2n1 B2__B2n2 1.1
R5 ck1 ck1__ck1n1 0.9
R6 ck1__ck1n1 ck1__ck1n2 0.8
Cw0 ck1 A1 4.10182e-14
Cw1 A1__A1n1 ck1__ck1n1 2e-15
Cw2 A1 untied_substrate 2.1e-14
Cw3 A1__A1n1 VSS 4e-13
Cw4 A1__A1n2 B1 1.2e-13
Cw5 A1 MA 8e-14
Cw6 A1__A1n2 XA 6e-14
Cw7 VDD A1 219f
Cw8 A2 ck2 4.10182e-14
Cw9 A2 untied_substrate 2.1e-14
Cw10 A2 VSS 4.5e-13
Cw11 MA A2 1.5e-13
Cw12 A2 VBUS 1e-13
Cw13 A2 B2 1.39e-13
Cw14 A2 XOA 9e-14
Cw15 B1 ck2 4.10182e-14
Cw16 B1__B1n1 untied_substrate 2.1e-14
Cw17 B1__B1n1 VSS 4.5e-13
Cw18 B1 MB 1.5e-13
Cw19 B1 YB 1.09e-13
Cw20 ck1__ck1n2 B2__B2n1 4.10182e-14
Cw21 B2 untied_substrate 2.1e-14
Cw22 B2__B2n1 VSS 4e-13
Cw23 B2 MB 1.5e-13
Cw24 B2__B2n2 VBUS 1.2e-13
Cw25 B2 YOB 7e-14
Cw26 ck1 VSS 1.6799e-13
Cw27 ck2 untied_substrate 1.6799e-13
Cw28 ck1__ck1n1 VSS 1e-14
Cw29 A1__A1n1 A1__A1n2 3e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends charge_pump
