* Open-loop charge pump at 20 MHz with VCLK tied to VDD, the pump's full capability
* The pump starts from stored node levels, with EN high from the start. The phase generator's
* run latch is held set and CK1 high, the state in which it came up with CLK low on the layout
* as drawn, since a small change of layout can flip the latch when it is left free. Each main,
* aux and middle node and VBUS is held to its level in that phase, as the earlier 3.2 us run
* from the precharged state read it at tt from 1.9 us (Charge pump, section Open-loop figures).
* Levels of another phase cost VBUS about 110 mV in the first period. The .ic reaches the pieces
* of an rc net because the run does not use uic. VCLK has the 400 pF of decoupling that the plan
* gives the clock rail, fed from the supply through 0.5 Ohm and 1 nH of its own, so that the
* drivers' edges do not ring the logic supply.
* VBUS is read unloaded from 0.3 us to 0.5 us and with 100 uA from 1.3 us to 1.5 us.
.param period=50n tload=0.5u iload=100u
XDUT vdd 0 vclk clk en vbus charge_pump
VSUPPLY supply 0 {vdd}
RSUPPLY supply feed 0.5
LSUPPLY feed vdd 1n
RCLOCK supply clock_feed 0.5
LCLOCK clock_feed vclk 1n
CCLOCK vclk 0 400p
VEN en 0 {vdd}
VCK clk 0 PULSE(0 {vdd} 10n 0.2n 0.2n {period / 2 - 0.2n} {period})
CLOAD vbus 0 100p
ILOAD vbus 0 PWL(0 0 {tload} 0 {tload + 10n} {iload})
.ic v(vbus)=3.5705
.ic v(xdut.pg_running)=1.2 v(xdut.pg_running_b)=0
.ic v(xdut.ck1)=1.2 v(xdut.ck2)=0 v(xdut.ck3)=1.2 v(xdut.ck4)=0
.ic v(xdut.a1)=2.3838 v(xdut.ma)=2.3836 v(xdut.a2)=2.3836 v(xdut.xa)=1.4009 v(xdut.xoa)=3.5703
.ic v(xdut.b1)=1.1994 v(xdut.mb)=2.3606 v(xdut.b2)=3.5704 v(xdut.yb)=2.3606 v(xdut.yob)=2.6249

.control
* Gear integration keeps the edges free of the trapezoidal rule's ringing, which
* otherwise moves the stress figure by up to 0.1 V. The sparse KLU solver runs the
* extracted pump, with its four thousand wiring resistors, several times faster.
* The largest step is 0.1 ns. At 0.2 ns the runs of the bench on their own kept every voltage
* figure within 0.6 mV and went through at every corner, but a clean-clone CI run stopped the
* fast corner at 0.24 us on a time step too small at a VCLK piece of a driver's last stage, where
* Newton's iteration no longer converges even at the smallest step. Larger steps stop the slow
* and fast corners in the same way (CI time, section Rate of the extracted pump).
option method=gear
option klu
tran 0.1n 1.5u
meas tran vout avg v(vbus) from=0.3u to=0.5u
meas tran vout_100u avg v(vbus) from=1.3u to=1.5u
meas tran supply_ma avg i(VSUPPLY) from=0.3u to=0.5u
let supply_ua = -supply_ma * 1e6
echo "supply_unloaded_ua = $&supply_ua"
rusage time traniter tranpoints accept rejected

* phase timing and node levels, which the pump screen leaves out
* levels of the pump nodes in the four phases of one period, from 0.4 us
meas tran ck2_rise when v(xdut.a_k2)=0.6 rise=1 from=0.4u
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
