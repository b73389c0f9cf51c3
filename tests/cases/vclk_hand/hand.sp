* Clock rail regulator on its extracted netlist: VCLK at VBUS = 3.0 V with 6 uA, and at
* VBUS = 1.2 V and 3.0 V the droop for one 32 pC edge and the capacitance on VCLK, from
* the impedance at 10 MHz with the loop opened by 1 F from VG and VX to VDD.
.options rshunt=1e12
.param level=3.0 edge=0 cbreak=1e-18
VDD vdd 0 {vdd}
VBUS vbus 0 {level}
VEN en 0 {vdd}
XDUT vbus vdd 0 en vclk vclk_regulator
XDEC 0 vclk 0 0 sg13_lv_nmos w=2660u l=10u ng=266
IDC vclk 0 6u
IEDGE vclk 0 pwl(0 0 1u 0 {1u + 1n} {edge * 16m} {1u + 2n} {edge * 16m} {1u + 3n} 0)
ITEST 0 vclk dc 0 ac 1
CBREAKG xdut.vg vdd {cbreak}
CBREAKX xdut.vx vdd {cbreak}

.control
set num_threads=1
op
echo "vclk_3.0 = $&v(vclk)"
foreach level 1.2 3.0
  alterparam level=$level
  alterparam edge=1
  alterparam cbreak=1e-18
  reset
  tran 0.5n 2u 0 2n
  meas tran before find v(vclk) at=0.999u
  meas tran lowest min v(vclk) from=1u to=2u
  let droop = (before - lowest) * 1000
  echo "droop_mv_$level = $&droop"
  alterparam edge=0
  alterparam cbreak=1
  reset
  ac lin 1 10meg 10meg
  let farad = 1 / (2 * pi * 10meg * mag(v(vclk)))
  echo "vclk_pf_$level = $&farad"
  destroy all
end
.endc
.end
