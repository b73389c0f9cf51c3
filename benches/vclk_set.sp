* Set point of the clock rail regulator at VBUS = 3.0 V with 1 mA, the 25 MHz drivers' mean
* The error is k VCLK less (VBUS + VDD) / 4 with k = 0.97, signed, so that the spread over
* mismatch samples reads as the set point's 3-sigma error.
.options rshunt=1e12
VDD vdd 0 {vdd}
VBUS vbus 0 3.0
VEN en 0 {vdd}
XDUT vbus vdd 0 en vclk vclk_regulator
IDC vclk 0 1m

.control
set num_threads=1
op
let set_error = (0.97 * v(vclk) - (v(vbus) + v(vdd)) / 4) * 1000
echo "set_error_mv = $&set_error"
.endc
.end
