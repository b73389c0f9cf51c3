* Trip points, hysteresis, delay and supply current of the regulation comparator
* INN sits at VREF = 0.6 V, and INP is swept 12 mV either side of it, up and
* then down, in steps of 20 uV. Each point of a DC sweep starts from the one
* before, so the sweep stays on its branch until OUT flips; this is the slowest
* ramp there is. A transient ramp of 3 us read the hysteresis about 45% higher,
* because at a trip point the input is barely past it and the regeneration
* takes over 100 ns. The trip points are the INP at which OUT crosses VDD / 2.
* A transient then steps INP from 10 mV below the falling trip point to 10 mV
* above the rising one and back, and the delays run from each step to OUT at
* VDD / 2.
.param ibias=2u
XDUT inp inn en ibias out vdd 0 comparator
VSUPPLY supply 0 {vdd}
RSUPPLY supply feed 0.5
LSUPPLY feed vdd 1n
VHALF half 0 {vdd / 2}
VINN inn 0 0.6
VINP inp 0 DC 0.588 PWL(0 0.588 1u 0.588)
VEN en 0 {vdd}
IBIAS vdd ibias {ibias}
COUT out 0 10f

.control
* meas results live in their own plot, so they are carried in variables
dc VINP 0.588 0.612 20u
meas dc trip_rise when v(out)=v(half) rise=1
meas dc supply_low find i(VSUPPLY) at=0.588
let vref = v(inn)[0]
set rise = "$&trip_rise"
set low_ua = "$&supply_low"
set vref = "$&vref"
dc VINP 0.612 0.588 -20u
meas dc trip_fall when v(out)=v(half) fall=1
meas dc supply_high find i(VSUPPLY) at=0.612
let vos = (($rise + trip_fall) / 2 - $vref) * 1000
let hysteresis = ($rise - trip_fall) * 1000
echo "vos_mv = $&vos"
echo "hysteresis_mv = $&hysteresis"

* supply current with OUT low and with OUT high, bias current included
let supply_low_ua = -$low_ua * 1e6
let supply_high_ua = -supply_high * 1e6
echo "supply_low_ua = $&supply_low_ua"
echo "supply_high_ua = $&supply_high_ua"

* 10 mV beyond each trip point
let low = trip_fall - 0.01
let high = $rise + 0.01
alter @VINP[pwl] = [ 0 $&low 0.2u $&low 0.2001u $&high 0.5u $&high 0.5001u $&low 0.8u $&low ]
tran 0.5n 0.8u
meas tran out_rise when v(out)=v(half) rise=1 from=0.2u
meas tran out_fall when v(out)=v(half) fall=1 from=0.5u
let delay_rise = (out_rise - 0.20005u) * 1e9
let delay_fall = (out_fall - 0.50005u) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
.endc
.end
