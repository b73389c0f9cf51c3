* Ring oscillator: fast and slow frequency, supply current, start and the pulses at CLK while SEL toggles
* EN rises at 10 ns in every run. The first run stays on the fast path and the second on
* the slow path. Six runs then move SEL from slow to fast at phases of the slow period
* after the first slow CLK rise, and six from fast to slow at phases of the fast period
* after the twelfth fast CLK rise. The ring is deterministic, so each toggle run follows
* its base run exactly until the toggle. Copies of the fast and slow starving NMOS on the
* bench, with their gates on the cell's bias nets and 0.6 V on their drains, read the
* starving currents. VDD comes through the plan's 0.5 Ohm and 1 nH, with 100 pF
* of decoupling and 3 Ohm in series with it at the cell for the block's own.
* With the cell's few pF alone, or 10 pF without the resistor, the inductor
* rang and runs crawled or stopped on a time step too small.
* benches/vco.py reads the tables.
* rshunt puts 1 TOhm from every node to ground, which settles the nodes that only
* switched-off devices hold, and cut a corner at tt from about 310 s to 107 s. With
* it the trapezoidal rule stopped on a time step too small at the supply inductor,
* and gear ran through. On the cell as drawn, at reltol 2e-3 or with the default
* solver, Newton's iteration failed at the supply inductor's node at tt or at
* crossings of the corners, so the bench runs at reltol 1e-3 with the KLU solver.
.options reltol=1e-3 rshunt=1e12 method=gear
.options klu
.param toggle=1 before=1 after=0
VSUPPLY supply 0 {vdd}
RSUPPLY supply feed 0.5
LSUPPLY feed vdd 1n
CSUPPLY vdd damping 100p
RDAMPING damping 0 3
XDUT en sel clk vdd 0 ring_vco
VEN en 0 pwl(0 0 10n 0 10.1n {vdd})
VSEL sel 0 pwl(0 {before * vdd} {toggle} {before * vdd} {toggle + 0.2n} {after * vdd})
CLOAD clk 0 10f
XFASTCOPY fastcopy xdut.biasn 0 0 sg13_lv_nmos w=0.7u l=4u ng=1
VFASTCOPY fastcopy 0 0.6
XSLOWCOPY slowcopy xdut.slowbiasn 0 0 sg13_lv_nmos w=0.3u l=1u ng=1
VSLOWCOPY slowcopy 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fast path
tran 0.5n 1.2u 0 1n
wrdata fast.txt v(en) v(sel) v(clk) i(vsupply) i(vfastcopy) i(vslowcopy)
meas tran fast_edge when v(clk)=0.6 rise=12
meas tran fast_next when v(clk)=0.6 rise=13
set fast_edge = "$&fast_edge"
let fast_period = fast_next - fast_edge
set fast_period = "$&fast_period"

* slow path, long enough for two CLK rises down to about 110 kHz
alterparam before=0
alterparam after=0
reset
tran 5n 14u 0 20n
wrdata slow.txt v(en) v(sel) v(clk) i(vsupply) i(vfastcopy) i(vslowcopy)
meas tran slow_edge when v(clk)=0.6 rise=1
meas tran slow_next when v(clk)=0.6 rise=2
set slow_edge = "$&slow_edge"
let slow_period = slow_next - slow_edge
set slow_period = "$&slow_period"

* slow to fast, six phases of the slow period after the first slow CLK rise
alterparam after=1
foreach phase 0.02 0.17 0.34 0.51 0.68 0.85
  let at = $slow_edge + $phase * $slow_period
  let stop = at + 3 * $fast_period
  alterparam toggle = $&at
  reset
  tran 1n $&stop 0 5n
  wrdata slow_to_fast_{$phase}.txt v(en) v(sel) v(clk) i(vsupply) i(vfastcopy) i(vslowcopy)
end

* fast to slow, six phases of the fast period after the twelfth fast CLK rise,
* each run held until the pulse in flight has ended on the slow path
alterparam before=1
alterparam after=0
foreach phase 0.02 0.17 0.34 0.51 0.68 0.85
  let at = $fast_edge + $phase * $fast_period
  let stop = at + 0.6 * $slow_period
  alterparam toggle = $&at
  reset
  tran 1n $&stop 0 5n
  wrdata fast_to_slow_{$phase}.txt v(en) v(sel) v(clk) i(vsupply) i(vfastcopy) i(vslowcopy)
end
.endc
.end
