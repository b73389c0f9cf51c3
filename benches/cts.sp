* Charge-transfer switches N1, P12, N12 and PO of pump branch A, on and off, in regulation at VBUS = 3.0 V
* The on-resistance times C + Cpar = 30.9 pF must be at most a fifth of the transfer window, which is about
* 15 ns at the slow corner's 18 MHz and at 20 MHz once the dead times and the 1 ns nesting margins are taken
* off, so at most 3 ns. The off leakage must be at most 500 nA, 1% of the 50 uA a branch carries, so that
* back leakage over a period stays below 1% of the packet.
.param vbus=3.0 swing={(vbus + vdd) / 4} cpump=30.9p
.param vds=20m vacross=1.2 on=1
.param xoa_low={vbus - swing}
.csparam vds={vds} cpump={cpump}

* N1 from VDD to A1, gate B1, body VDD
XN1 n1_vdd n1_b1 n1_a1 n1_vdd n1_vdd cts_nmos
VN1_VDD n1_vdd 0 {vdd}
VN1_A1 n1_a1 0 {on ? vdd - vds : vdd + vacross}
VN1_B1 n1_b1 0 {on ? vdd + swing : vdd}

* P12 from A1 to MA, gate XA, well on its body switches
XP12 p12_a1 p12_ma p12_xa p12_well cts_pmos
VP12_A1 p12_a1 0 {on ? vdd + swing : vdd + swing - vacross}
VP12_MA p12_ma 0 {on ? vdd + swing - vds : vdd + swing}
VP12_XA p12_xa 0 {on ? vdd : vdd + swing}

* N12 from MA to A2, gate B2, body and ring on MA
XN12 n12_ma n12_b2 n12_a2 n12_ma n12_ma cts_nmos
VN12_MA n12_ma 0 {vdd + swing}
VN12_A2 n12_a2 0 {on ? vdd + swing - vds : vdd + swing + vacross}
VN12_B2 n12_b2 0 {on ? vdd + 2 * swing : vdd + swing}

* PO from A2 to VBUS, gate XOA, well on its body switches. PXO clamps the high level of XOA to VBUS, so in
* regulation XOA falls to VBUS - V and not to the node table's VDD + V, which holds only at the open-circuit level.
XPO po_a2 po_vbus po_xoa po_well cts_pmos
VPO_A2 po_a2 0 {on ? vbus + vds : vbus - vacross}
VPO_VBUS po_vbus 0 {vbus}
VPO_XOA po_xoa 0 {on ? xoa_low : vbus}

.control
* on, 20 mV across: the current into the lower channel terminal
op
let n1_rc = vds / i(VN1_A1) * cpump * 1e9
let p12_rc = vds / i(VP12_MA) * cpump * 1e9
let n12_rc = vds / i(VN12_A2) * cpump * 1e9
let po_rc = vds / i(VPO_VBUS) * cpump * 1e9
echo "n1_rc_ns = $&n1_rc"
echo "p12_rc_ns = $&p12_rc"
echo "n12_rc_ns = $&n12_rc"
echo "po_rc_ns = $&po_rc"

* off, 1.2 V across and the gate on the nearer terminal: the current out of the higher one
alterparam on=0
reset
op
let n1_leak = -i(VN1_A1) * 1e9
let p12_leak = -i(VP12_MA) * 1e9
let n12_leak = -i(VN12_A2) * 1e9
let po_leak = -i(VPO_VBUS) * 1e9
echo "n1_leak_na = $&n1_leak"
echo "p12_leak_na = $&p12_leak"
echo "n12_leak_na = $&n12_leak"
echo "po_leak_na = $&po_leak"
.endc
.end
