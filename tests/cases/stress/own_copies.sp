* a bench that brings its own models, a stand-in of the cell and its own supply level
.lib cornerMOSlv.lib mos_ff
.subckt two_devices D1 D2 G S B
R1 D1 S 1k
R2 D2 S 1k
.ends two_devices
.param vdrain=1.0
XDUT d1 d2 g 0 0 two_devices
VD1 d1 0 {vdrain}
VD2 d2 0 {vdd/2}
VG g 0 0.1
.control
tran 10n 1u
.endc
.end
