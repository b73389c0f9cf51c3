* rc-style extraction: MID and the port net VSS are split into pieces joined by resistors
.subckt rc_pieces P G N VSS
R0 P MID 1k
R1 MID MID__1 1k
R2 MID__1 MID__2 1k
R3 MID__2 VSS 1k
R4 VSS VSS__1 10
XM1 P G VSS__1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM2 MID__2 N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
C0 MID__1 VSS 1f
C1 P G 0.5f
.ends rc_pieces
