* two NMOS devices, each on its own drain
.subckt two_devices D1 D2 G S B
XM1 D1 G S B sg13_lv_nmos w=1u l=0.13u ng=1
XM2 D2 G S B sg13_lv_nmos w=1u l=0.13u ng=1
.ends two_devices
