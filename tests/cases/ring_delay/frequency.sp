* Ring oscillator on its extracted netlist, CLK period and starving current of the fast and slow path
* EN rises at 10 ns. The fast run holds SEL high for 1.5 us and the slow run holds it
* low for 14 us, long enough for two CLK rises down to about 110 kHz. The fast period is
* read from rising edges after the bias has settled.
XDUT en sel clk vdd 0 ring_vco
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 10n 0 10.1n {vdd})
VSEL sel 0 {vdd}

* Copies of the fast and slow starving NMOS, gates on the cell's bias nets
* and 0.6 V on their drains, read the starving currents.
XFASTCOPY fastcopy xdut.biasn 0 0 sg13_lv_nmos w=0.7u l=4u ng=1
VFASTCOPY fastcopy 0 0.6
XSLOWCOPY slowcopy xdut.slowbiasn 0 0 sg13_lv_nmos w=0.3u l=1u ng=1
VSLOWCOPY slowcopy 0 0.6

.control
* fast path
tran 0.5n 1.5u 0 1n
meas tran fast_early when v(clk)=0.6 rise=24
meas tran fast_late when v(clk)=0.6 rise=28
meas tran fast_copy avg i(vfastcopy) from=1u to=1.5u
let fast_period = (fast_late - fast_early) / 4
let fast_current = -fast_copy
echo "fast_period = $&fast_period"
echo "fast_current = $&fast_current"

* slow path
alter VSEL dc = 0
tran 5n 14u 0 20n
meas tran slow_early when v(clk)=0.6 rise=1
meas tran slow_late when v(clk)=0.6 rise=2
meas tran slow_copy avg i(vslowcopy) from=5u to=14u
let slow_period = slow_late - slow_early
let slow_current = -slow_copy
echo "slow_period = $&slow_period"
echo "slow_current = $&slow_current"
.endc
.end
