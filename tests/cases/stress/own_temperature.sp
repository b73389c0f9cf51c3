* a bench that sets its own temperature and supply over the corner's
.temp 125
.param vdd=1.1
XDUT d1 d2 g 0 0 two_devices
VD1 d1 0 1.0
.control
tran 10n 1u
.endc
.end
