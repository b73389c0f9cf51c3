* Transfer switches of charge_pump for the sizing tests. Branch A comes as
* Magic's rc extraction gives it, one device a finger on the nets' pieces, some
* fingers with drain and source exchanged. Branch B comes as the schematic
* gives it, one device with its fingers in ng, and PO as two halves in m. The
* precharge, body and clamp switches share nets with the transfer switches and
* must not count. Branch B's N12 has its gate on B1, as a planted fault gives it.
.subckt charge_pump VDD VSS VBUS
X0 VDD__v1 B1__b1 A1__a1 VDD__v1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 A1__a1 B1__b1 VDD__v2 VDD__v1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 VDD__v2 B1 A1__a2 VDD__v1 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 A1__a2 B1 VDD__v3 VDD__v1 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X4 MA__m1 XA__x1 A1__a3 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 A1__a3 XA__x1 MA__m2 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X6 MA__m2 XA__x1 A1__a4 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 A1__a4 XA__x2 MA__m3 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X8 MA__m3 XA__x2 A1__a5 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X9 A1__a5 XA__x2 MA__m4 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X10 MA__m4 XA A1__a6 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X11 A1__a6 XA MA__m5 A_P12_well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X12 A2__c1 B2__d1 MA__m6 MA__m6 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X13 MA__m6 B2__d1 A2__c2 MA__m6 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X14 A2__c2 B2__d1 MA__m7 MA__m6 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X15 MA__m7 B2__d1 A2__c3 MA__m6 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X16 VBUS__u1 XOA__o1 A2__c4 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X17 A2__c4 XOA__o1 VBUS__u2 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X18 VBUS__u2 XOA__o1 A2__c5 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X19 A2__c5 XOA__o1 VBUS__u3 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X20 VBUS__u3 XOA__o2 A2__c6 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X21 A2__c6 XOA__o2 VBUS__u4 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X22 VBUS__u4 XOA__o2 A2__c7 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X23 A2__c7 XOA__o2 VBUS__u5 A_PO_well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X24 A1__a1 A_GP VDD__v3 A_PR1_well sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X25 A_P12_well MA__m1 A1__a3 A_P12_well sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X26 A_P12_well A1__a3 MA__m1 A_P12_well sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X27 XA__x1 A1__a2 MA__m5 A_PX_well sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X28 A2__c1 VBUS__u1 MA__m7 A_PR2_well sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X29 XOA__o1 A2__c3 VBUS__u5 A_PXO_well sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
XB_N1_M1 B1 A1 VDD VDD sg13_lv_nmos w=20u l=0.13u ng=4
XB_P12_M1 MB YB B1 B_P12_well sg13_lv_pmos w=40u l=0.13u ng=8
XB_P12_MA B_P12_well MB B1 B_P12_well sg13_lv_pmos w=1u l=0.13u ng=1
XB_N12_M1 B2 B1 MB MB sg13_lv_nmos w=20u l=0.13u ng=4
XB_PO_M1 VBUS YOB B2 B_PO_well sg13_lv_pmos w=20u l=0.13u ng=4
XB_PO_M2 VBUS YOB B2 B_PO_well sg13_lv_pmos w=20u l=0.13u ng=4
XB_PR1_M1 B1 B_GP VDD B_PR1_well sg13_lv_pmos w=2u l=0.13u ng=2
XB_PXO_M1 YOB B2 VBUS B_PXO_well sg13_lv_pmos w=4u l=0.13u ng=2
.ends charge_pump
