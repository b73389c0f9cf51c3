* Clock rail regulator: tracking, dropout, droop, fall, phase margin and the network's VBUS current
* VCLK carries 400 pF of thin-oxide MOS decoupling, one kit device here, which the charge pump
* holds under its capacitors. The load stands for the pump's drivers: four 10 pC pulses a clock
* period (5 mA for 2 ns with 1 ns edges), 1 mA on average at 25 MHz, 0.72 mA at 18 MHz and
* 6 uA at 0.15 MHz, and one 32 pC edge (16 mA for 2 ns) for a pump node still held at start-up.
* The slow sweep of VBUS from 1.2 V to 3.6 V is a dc sweep at each rate's average current.
* The pulsed run starts from the operating point at 1 mA and VBUS = 3.0 V and swaps the dc
* current for the 25 MHz pulses, so that benches/vclk.py can hold its period mean against the
* sweep. The fall takes VBUS from 3.0 V to 1.2 V in 1.4 us with no load, and the droop run
* puts the 32 pC edge on VCLK at VBUS = 1.2 V.
* The ac runs drive a 1 A test current into VCLK at VBUS = 3.0 V with a dc load of 6 uA and of
* 1 mA, once with the loop closed and once with 1 F from VG and VX to VDD, which opens it. The
* loop gain is the ratio of the two impedances less one (Blackman's formula).
* rshunt puts 1 TOhm from every node to ground, which settles the nodes that only
* switched-off devices hold. With it and gear at reltol 2e-3 the fall at tt took 16 s
* instead of 128 s over the same 6832 steps and read 58.9 mV against 59.1 mV.
.options reltol=2e-3 rshunt=1e12 method=gear
.param vb0=3.0 vb1=3.0 t1=1u t2=2.4u idc=0 ipk=0 edge=0 cbreak=1e-18 enable=1
VDD vdd 0 {vdd}
VBUS vbus 0 pwl(0 {vb0} {t1} {vb0} {t2} {vb1})
VEN en 0 {enable * vdd}
XDUT vbus vdd 0 en vclk vclk_regulator
XDEC 0 vclk 0 0 sg13_lv_nmos w=2660u l=10u ng=266
IDC vclk 0 pwl(0 {idc} 5n {idc} 6n {idc - ipk / 5})
ILOAD vclk 0 pulse(0 {ipk} 6n 1n 1n 1n 10n)
IEDGE vclk 0 pwl(0 0 1u 0 {1u + 1n} {edge * 16m} {1u + 2n} {edge * 16m} {1u + 3n} 0)
ITEST 0 vclk dc 0 ac 1
CBREAKG xdut.vg vdd {cbreak}
CBREAKX xdut.vx vdd {cbreak}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slow sweep at each rate's average current
foreach load 1m 0.72m 6u
  alterparam idc=$load
  reset
  dc VBUS 1.2 3.6 0.025
  wrdata sweep_{$load}.txt v(vclk)
  destroy all
end

* 25 MHz pulses at 3.0 V
alterparam idc=1m
alterparam ipk=5m
reset
tran 0.5n 0.6u 0 1n
wrdata pulsed.txt v(vbus) v(vclk)

* fall with no load
alterparam idc=0
alterparam ipk=0
alterparam vb1=1.2
reset
tran 2n 3.4u 0 5n
wrdata fall.txt v(vbus) v(vclk)

* 32 pC edge at 1.2 V
alterparam vb0=1.2
alterparam edge=1
reset
tran 0.5n 2u 0 2n
wrdata droop.txt v(vbus) v(vclk)

* loop gain at the lightest and the heaviest load
alterparam edge=0
alterparam vb0=3.0
alterparam vb1=3.0
foreach load 6u 1m
  alterparam idc=$load
  alterparam cbreak=1e-18
  reset
  ac dec 20 1k 1g
  set closed = $curplot
  alterparam cbreak=1
  reset
  ac dec 20 1k 1g
  let gain = v(vclk) / {$closed}.v(vclk) - 1
  let gain_db = db(gain)
  let gain_degrees = 180 / pi * cph(gain)
  wrdata loop_{$load}.txt gain_db gain_degrees
  destroy all
end

* network current at 3.6 V, and the supplies with EN low at 3.0 V
alterparam idc=0
alterparam vb0=3.6
alterparam vb1=3.6
reset
op
let vbus_ua = -i(vbus) * 1e6
echo "vbus_ua = $&vbus_ua" > currents.txt
alterparam vb0=3.0
alterparam vb1=3.0
alterparam enable=0
reset
op
let off_vdd_na = -i(vdd) * 1e9
let off_vbus_na = -i(vbus) * 1e9
echo "off_vdd_na = $&off_vdd_na" >> currents.txt
echo "off_vbus_na = $&off_vbus_na" >> currents.txt
.endc
.end
