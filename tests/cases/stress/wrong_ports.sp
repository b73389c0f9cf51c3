* the DUT with one net too few
XDUT d1 d2 g 0 two_devices
VD1 d1 0 1.0
.control
tran 10n 1u
.endc
.end
