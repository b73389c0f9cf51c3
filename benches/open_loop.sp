* Open-loop charge pump at 20 MHz with VCLK tied to VDD, the pump's full capability
* The pump is held off for 100 ns so that the precharge switches set every node to VDD. VBUS starts
* at the open-circuit level, so that only the inner nodes have to settle before the first window.
* VCLK has the 400 pF of decoupling that the plan gives the clock rail, fed from the supply through
* 0.5 Ohm and 1 nH of its own, so that the drivers' edges do not ring the logic supply. Without the
* inductance ngspice stops on a time step too small at the drivers' VCLK pieces.
* VBUS is read unloaded from 1.8 us to 2.0 us and with 100 uA from 3.0 us to 3.2 us. The inner nodes
* start from an operating point that differs between two extractions of the same layout, and at the
* slow corner VBUS settles within 0.2 mV of its level from either side only by 1.8 us. The loaded
* window, 1 us after the step, reads VBUS about 2.5 mV above its settled level at the slow corner.
.param period=50n tenable=100n tload=2u iload=100u
XDUT vdd 0 vclk clk en vbus charge_pump
VSUPPLY supply 0 {vdd}
RSUPPLY supply feed 0.5
LSUPPLY feed vdd 1n
RCLOCK supply clock_feed 0.5
LCLOCK clock_feed vclk 1n
CCLOCK vclk 0 400p
VEN en 0 PWL(0 0 {tenable} 0 {tenable + 1n} {vdd})
VCK clk 0 PULSE(0 {vdd} {tenable + 10n} 0.2n 0.2n {period / 2 - 0.2n} {period})
CLOAD vbus 0 100p
ILOAD vbus 0 PWL(0 0 {tload} 0 {tload + 10n} {iload})
.ic v(vbus)=3.56

.control
* Gear integration keeps the edges free of the trapezoidal rule's ringing, which
* otherwise moves the stress figure by up to 0.1 V. Steps of 0.5 ns and 0.2 ns
* stopped the slow and fast corners on a time step too small at a driver's VCLK
* piece near 0.77 us, so the step is 0.1 ns. The sparse KLU solver runs the
* extracted pump, with its four thousand wiring resistors, several times faster.
option method=gear
option klu
tran 0.1n 3.2u
meas tran vout avg v(vbus) from=1.8u to=2u
meas tran vout_100u avg v(vbus) from=3u to=3.2u
meas tran supply_ma avg i(VSUPPLY) from=1.8u to=2u
let supply_ua = -supply_ma * 1e6
echo "supply_unloaded_ua = $&supply_ua"

* levels of the pump nodes in the four phases of one period, from 1.9 us
meas tran ck2_rise when v(xdut.a_k2)=0.6 rise=1 from=1.9u
meas tran ck2_fall when v(xdut.a_k2)=0.6 fall=1 from=ck2_rise
meas tran ck1_rise when v(xdut.a_k1)=0.6 rise=1 from=ck2_fall
meas tran ck1_fall when v(xdut.a_k1)=0.6 fall=1 from=ck1_rise
meas tran ck2_next when v(xdut.a_k2)=0.6 rise=1 from=ck1_fall
let phase_1 = (ck2_rise + ck2_fall) / 2
let phase_2 = (ck2_fall + ck1_rise) / 2
let phase_3 = (ck1_rise + ck1_fall) / 2
let phase_4 = (ck1_fall + ck2_next) / 2
let dead_2_ns = (ck1_rise - ck2_fall) * 1e9
let dead_4_ns = (ck2_next - ck1_fall) * 1e9
echo "dead_p2_ns = $&dead_2_ns"
echo "dead_p4_ns = $&dead_4_ns"

* aux windows inside the main high times, at the driven plates of branch A
meas tran ck3_fall when v(xdut.a_kxo)=0.6 fall=1 from=ck2_rise
meas tran ck3_rise when v(xdut.a_kxo)=0.6 rise=1 from=ck3_fall
meas tran ck4_fall when v(xdut.a_kx)=0.6 fall=1 from=ck1_rise
meas tran ck4_rise when v(xdut.a_kx)=0.6 rise=1 from=ck4_fall
let lead_3_ns = (ck3_fall - ck2_rise) * 1e9
let trail_3_ns = (ck2_fall - ck3_rise) * 1e9
let lead_4_ns = (ck4_fall - ck1_rise) * 1e9
let trail_4_ns = (ck1_fall - ck4_rise) * 1e9
echo "ck3_lead_ns = $&lead_3_ns"
echo "ck3_trail_ns = $&trail_3_ns"
echo "ck4_lead_ns = $&lead_4_ns"
echo "ck4_trail_ns = $&trail_4_ns"
foreach node a1 ma a2 xa xoa b1 mb b2 yb yob
  meas tran level_{$node}_p1 find v(xdut.{$node}) at=$&phase_1
  meas tran level_{$node}_p2 find v(xdut.{$node}) at=$&phase_2
  meas tran level_{$node}_p3 find v(xdut.{$node}) at=$&phase_3
  meas tran level_{$node}_p4 find v(xdut.{$node}) at=$&phase_4
end
.endc
.end
