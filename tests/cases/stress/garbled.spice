* two_devices cut short in the middle of a line
.subckt two_devices D1 D2 G S B
XM1 D1 G S B sg13_lv_nmos w=1u l=
