* a bench whose analysis ngspice refuses
XDUT d1 d2 g 0 0 two_devices
VD1 d1 0 1.0
XBAD d1 0 no_such_cell
.control
tran 10n 1u
.endc
.end
