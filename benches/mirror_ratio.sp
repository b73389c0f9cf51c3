* Ratio error of the current mirror at 10 uA
* OUT follows V(IN) through a unity voltage-controlled source, so both devices see the
* same drain voltage. The reference is stepped 1% either side of 10 uA so that
* gm over Id of the reference can be printed beside the ratio error.
.param iref=10u
XMIRROR in out 0 0 current_mirror
VDD vdd 0 {vdd}
IREF vdd in_sense {iref}
VIN in_sense in 0
EOUT out_follow 0 in 0 1
VOUT out_follow out 0

.control
dc IREF 9.9u 10.1u 0.1u

* the output is ratio times the reference's fingers, and the cell's default ratio is 1
let ratio = 1
let reference = i(VIN)[1]
let output = i(VOUT)[1]
let ratio_error = 100 * (output / (ratio * reference) - 1)
let gm_over_id = (i(VIN)[2] - i(VIN)[0]) / (v(in)[2] - v(in)[0]) / reference
let gate = v(in)[1]
echo "ratio_error_pct = $&ratio_error"
echo "mirror_gm_over_id = $&gm_over_id"
echo "mirror_vgs = $&gate"
.endc
.end
