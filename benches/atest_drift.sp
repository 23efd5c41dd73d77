Volpin buffer offset at code 16 in test mode at 27 C and at 70 C
.include benches/macro.spice
.include benches/tester.spice
.param ibias_on=1 test_on=1 atest_hold=0

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

.control
set num_threads=1
save v(vref) v(atest)

* The tester's two reading temperatures. Each is its own operating point through a one-point
* temperature sweep, which leaves the corner's own temperature untouched for the rest of the run.
dc temp 27 27 1
let offset_27c_uv = (v(atest) - v(vref))*1e6
echo "offset_27c_uv = $&offset_27c_uv"
set offset_27c = "$&offset_27c_uv"

dc temp 70 70 1
let offset_70c_uv = (v(atest) - v(vref))*1e6
echo "offset_70c_uv = $&offset_70c_uv"

let drift_uv = offset_70c_uv - $offset_27c
let drift_abs_uv = abs(drift_uv)
echo "drift_uv = $&drift_uv"
echo "drift_abs_uv = $&drift_abs_uv"
.endc
.end
