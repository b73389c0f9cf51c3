* PO of branch A with the pump off and VBUS held from outside (second review, case 2)
* A2 and XOA are held at VDD as the plan's off state does; VBUS is held at 2.3 V.
.param vbus_held=2.3
XPO a2 vbus xoa well cts_pmos
VA2 a2 0 {vdd}
VXOA xoa 0 {vdd}
VBUS vbus 0 {vbus_held}

.control
op
let backflow = -i(VBUS) * 1e6
echo "po_current_ua = $&backflow"
let well = v(well)
echo "po_well_v = $&well"
.endc
.end
