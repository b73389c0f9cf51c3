* open-loop deck without the screen's cut line
XDUT vdd 0 vclk clk en vbus charge_pump
.control
tran 0.1n 1.5u
meas tran vout avg v(vbus) from=0.3u to=0.5u
meas tran ck2_rise when v(xdut.a_k2)=0.6 rise=1 from=0.4u
.endc
.end
