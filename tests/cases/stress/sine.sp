* XM1 drain swings 0.2 V +- 0.9 V against its source at 0.3 V, so its largest |Vds| is 1.0 V
XSW d1 d2 g s 0 two_devices
VD1 d1 0 SIN(0.2 0.9 1MEG)
VD2 d2 0 0.3
VS s 0 0.3
VG g 0 0.25
.control
tran 1n 3u 0 5n
.endc
.end
