* port pair largest from 1 us to 2 us; pair on the inner piece MID__2 largest from 3 us to 4 us
XDUT p g n 0 rc_pieces
VP p 0 1.2
VG g 0 0.2
VN n 0 PWL(0 0 2.5u 0 2.6u -1.0 4u -1.0)
.control
tran 10n 4u
.endc
.end
