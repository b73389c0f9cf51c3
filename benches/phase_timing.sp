* Phase generator timing: dead times, window margins, starts and stops, 30 fF on every output
* Runs at 20 MHz and 30 MHz in which EN rises in the middle of a CLK high time, in the middle
* of a low time and 1% of a period before a CLK rise, and falls twice in the middle of a phase.
* Two more runs at 20 MHz stop CLK high and then low while C2 or C1 is high, and take EN low
* after that, so that the stop is seen with no clock edge to help it.
.param period=50n edge=0.2n rest=0 swing=1 cycles=1e6
.param up1=3.7 down1=12.6 up2=15.2 down2=22.3 up3=25.49 down3=32.75
VDD vdd 0 {vdd}
VCLK clk 0 pulse({rest * vdd} {swing * vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period} {cycles})
VEN en 0 pwl(0 0 {up1 * period} 0 {up1 * period + edge} {vdd} {down1 * period} {vdd} {down1 * period + edge} 0
+ {up2 * period} 0 {up2 * period + edge} {vdd} {down2 * period} {vdd} {down2 * period + edge} 0
+ {up3 * period} 0 {up3 * period + edge} {vdd} {down3 * period} {vdd} {down3 * period + edge} 0)
XDUT vdd 0 clk en c1 c2 c3 c4 enb phase_generator
CL1 c1 0 30f
CL2 c2 0 30f
CL3 c3 0 30f
CL4 c4 0 30f
CLB enb 0 30f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 1800n
wrdata phase_20mhz.txt v(clk) v(en) v(c1) v(c2) v(c3) v(c4) v(enb)
alterparam period=33.333n
reset
tran 50p 1200n
wrdata phase_30mhz.txt v(clk) v(en) v(c1) v(c2) v(c3) v(c4) v(enb)
alterparam period=50n
alterparam rest=1
alterparam swing=0
alterparam cycles=8
alterparam down1=10.2
alterparam up2=100
alterparam down2=101
alterparam up3=102
alterparam down3=103
reset
tran 50p 700n
wrdata phase_held_high.txt v(clk) v(en) v(c1) v(c2) v(c3) v(c4) v(enb)
alterparam rest=0
alterparam swing=1
reset
tran 50p 700n
wrdata phase_held_low.txt v(clk) v(en) v(c1) v(c2) v(c3) v(c4) v(enb)
.endc
.end
