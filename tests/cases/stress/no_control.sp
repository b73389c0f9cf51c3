* a bench with its .control block left out
XDUT d1 d2 g 0 0 two_devices
VD1 d1 0 1.0
.tran 10n 1u
.end
