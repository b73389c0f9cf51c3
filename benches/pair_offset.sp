* Input-referred offset of the matched pair at the regulation comparator's operating point
* G1 sits at the 0.6 V common mode of VREF, a 20 uA tail gives each device 10 uA,
* and both drains are held at VDD / 2. G2 is swept, and the offset is the G2 at
* which the drain currents are equal, less V(G1).
.param vcm=0.6 itail=20u
XPAIR d1 d2 g1 g2 s 0 matched_pair
VD1 d1 0 {vdd/2}
VD2 d2 0 {vdd/2}
VG1 g1 0 {vcm}
VG2 g2 0 {vcm}
ITAIL s 0 {itail}

.control
dc VG2 0.55 0.65 0.1m
meas dc g2_balance when i(VD1)=i(VD2)
let gate_one = v(g1)[0]
let offset = (g2_balance - gate_one) * 1000

* gm over Id of one device, from the slope of its current 1 mV either side
meas dc drain_low find i(VD1) at=g2_balance-1m
meas dc drain_balance find i(VD1) at=g2_balance
meas dc drain_high find i(VD1) at=g2_balance+1m
let gm_over_id = (drain_high - drain_low) / 1m / (-drain_balance)

echo "offset_mv = $&offset"
echo "pair_gm_over_id = $&gm_over_id"
.endc
.end
