* two_devices with its transistors left out
.subckt two_devices D1 D2 G S B
R1 D1 S 10k
R2 D2 S 10k
C1 G B 1f
.ends two_devices
