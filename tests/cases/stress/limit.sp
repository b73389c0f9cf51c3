* XM1 drain at 1.315 V from 1 us to 2 us and at 1.325 V from 3 us to 4 us
XDUT d1 d2 g 0 0 two_devices
VD1 d1 0 PWL(0 0 0.5u 1.315 2.5u 1.315 2.6u 1.325 4u 1.325)
VD2 d2 0 0.6
VG g 0 0.2
.control
tran 10n 4u
meas tran drain_top max v(d1) from=3u to=4u
.endc
.end
