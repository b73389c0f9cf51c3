* XM1 has the larger |Vds| from 1 us to 2 us, XM2 from 3 us to 4 us,
* and from 5 us to 6 us the body is at -1.25 V
XDUT d1 d2 g 0 b two_devices
VD1 d1 0 PWL(0 0 0.5u 1.0 2.5u 1.0 2.6u 0.7 4.5u 0.7 4.6u 0.3 6u 0.3)
VD2 d2 0 PWL(0 0 0.5u 0.8 2.5u 0.8 2.6u 1.1 4.5u 1.1 4.6u 0.2 6u 0.2)
VG g 0 0.1
VB b 0 PWL(0 0 4.5u 0 4.6u -1.25 6u -1.25)
.control
tran 10n 6u
.endc
.end
