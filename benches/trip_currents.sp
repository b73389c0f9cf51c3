* Currents of the comparator's input devices at its static trip points
* The sweeps of benches/offset.sp again, on the schematic, writing INP, OUT and
* the drain current and transconductance of both input devices at every point,
* for the hand check of the hysteresis in tests/test_comparator.py.
.param ibias=2u
XDUT inp inn en ibias out vdd 0 comparator
VDD vdd 0 {vdd}
VINN inn 0 0.6
VINP inp 0 0.588
VEN en 0 {vdd}
IBIAS vdd ibias {ibias}

.control
save v(out) @n.xdut.xpair_m1.nsg13_lv_nmos[ids] @n.xdut.xpair_m2.nsg13_lv_nmos[ids] @n.xdut.xpair_m1.nsg13_lv_nmos[gm] @n.xdut.xpair_m2.nsg13_lv_nmos[gm]
set wr_singlescale
dc VINP 0.588 0.612 20u
wrdata rising.txt v(out) @n.xdut.xpair_m1.nsg13_lv_nmos[ids] @n.xdut.xpair_m2.nsg13_lv_nmos[ids] @n.xdut.xpair_m1.nsg13_lv_nmos[gm] @n.xdut.xpair_m2.nsg13_lv_nmos[gm]
dc VINP 0.612 0.588 -20u
wrdata falling.txt v(out) @n.xdut.xpair_m1.nsg13_lv_nmos[ids] @n.xdut.xpair_m2.nsg13_lv_nmos[ids] @n.xdut.xpair_m1.nsg13_lv_nmos[gm] @n.xdut.xpair_m2.nsg13_lv_nmos[gm]
.endc
.end
