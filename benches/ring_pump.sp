* Charge pump clocked by its own ring oscillator on the fast path, at 100 uA
* SEL is held high, as the regulation comparator holds it while the rail is low, so the pump
* runs at the ring's full rate. VCLK has its own 0.5 Ohm and 1 nH with the plan's 400 pF, so the
* clock swing is the full VDD. Both cells come up from 0 V with the supply and are enabled
* together at 150 ns through a buffer of two inverters. The load steps to 100 uA at 0.5 us,
* once the pump runs, since a load on VBUS before then pulls it below ground. VBUS is read in
* two spans of 200 ns at the end of the run.
.param tenable=150n tload=0.5u iload=100u
VSUPPLY supply 0 PWL(0 0 20n {vdd})
RSUPPLY supply feed 0.5
LSUPPLY feed vdd 1n
RCLOCK supply clock_feed 0.5
LCLOCK clock_feed vclk 1n
CCLOCK vclk 0 400p
VENABLE enable_in 0 PWL(0 0 {tenable} 0 {tenable + 0.2n} {vdd})
XENABLEN1 enable_b enable_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XENABLEP1 enable_b enable_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XENABLEN2 en enable_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XENABLEP2 en enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRING en vdd clk vdd 0 ring_vco
XPUMP vdd 0 vclk clk en vbus charge_pump
CLOAD vbus 0 10p
ILOAD vbus 0 PWL(0 0 {tload} 0 {tload + 10n} {iload})

.control
* Gear integration and the 0.1 ns largest step of the open-loop bench, with the KLU solver.
option method=gear
option klu
tran 0.1n 2.0u
meas tran vout_first avg v(vbus) from=1.6u to=1.8u
meas tran vout_100u avg v(vbus) from=1.8u to=2.0u
let drift_mv = abs(vout_100u - vout_first) * 1e3
echo "drift_mv = $&drift_mv"
set wr_singlescale
set wr_vecnames
wrdata ring_pump.txt v(clk) v(xpump.ck1) v(xpump.ck4) v(vbus)
rusage time traniter tranpoints
.endc
