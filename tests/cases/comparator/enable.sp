* Comparator disabled and enabled, with INP above INN and a PMOS mirror feeding IBIAS
XDUT inp inn en ibias out vdd 0 comparator
VDD vdd 0 {vdd}
VCORE core 0 {vdd}
VINN inn 0 0.6
VINP inp 0 0.61
VEN en 0 0
IREF ref 0 2u
XREF ref ref core core sg13_lv_pmos w=4u l=2u ng=2
XOUT ibias ref core core sg13_lv_pmos w=4u l=2u ng=2

.control
op
let off_out = v(out)
let off_ua = -i(VDD) * 1e6
let off_bias_ua = -i(VCORE) * 1e6
echo "disabled_out_v = $&off_out"
echo "disabled_supply_ua = $&off_ua"
echo "disabled_bias_ua = $&off_bias_ua"
alter VEN dc = 1.2
op
let on_out = v(out)
let on_ua = -i(VDD) * 1e6
echo "enabled_out_v = $&on_out"
echo "enabled_supply_ua = $&on_ua"
.endc
.end
