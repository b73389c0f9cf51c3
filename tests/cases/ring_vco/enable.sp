* Ring oscillator held by EN low, then released: CLK level and supply current in each state
XDUT en sel clk vdd 0 ring_vco
VSUPPLY vdd 0 {vdd}
VEN en 0 pwl(0 0 1u 0 1.0001u {vdd})
VSEL sel 0 {vdd}
CLOAD clk 0 10f
.control
set num_threads=1
tran 0.5n 2u 0 1n
meas tran disabled_clk_v avg v(clk) from=0.5u to=0.95u
meas tran disabled_current avg i(vsupply) from=0.5u to=0.95u
meas tran enabled_rises when v(clk)=0.6 rise=10 from=1u
let disabled_supply_na = -disabled_current * 1e9
echo "disabled_clk_v = $&disabled_clk_v"
echo "disabled_supply_na = $&disabled_supply_na"
echo "enabled_tenth_rise_s = $&enabled_rises"
.endc
.end
