Volpin curvature branch current with CURV high and low
.param curv_on=1

Xcurv vdd 0 vx vref curv curv_n volpin_curv

* CORE OPERATING POINT
* The core's schematic with a mid-code array settles VX and VREF at the corner's own operating
* point, and the branch under test is held there by ideal sources.
.include spice/volpin_core.spice
.include spice/volpin_trim.spice
Xcore_ref vdd 0 vx_ref vref_ref volpin_core
Xtrim_ref vx_ref vref_ref 0 0 0 0 0 vdd volpin_trim
Vsupply vdd 0 {vdd}
Evx vx_src 0 vx_ref 0 1
Vvx vx_src vx 0
Evref vref 0 vref_ref 0 1

* MODE
Vcurv curv 0 {curv_on*vdd}
Vcurv_n curv_n 0 {(1 - curv_on)*vdd}

.control
set num_threads=1
save i(vvx) v(vx_ref) v(vref_ref)

* CURV HIGH
* Each op starts a new plot, so the current is carried in a shell variable.
op
let current = i(vvx)
set on_current = $&current
let vx_mv = v(vx_ref)*1e3
let vref_mv = v(vref_ref)*1e3
echo "vx_mv = $&vx_mv"
echo "vref_mv = $&vref_mv"

* CURV LOW
alterparam curv_on = 0
reset
op
let off_current = i(vvx)
let on_pa = ($on_current)*1e12
let off_pa = off_current*1e12
let off_share_pct = abs(off_current)/abs($on_current)*100
echo "on_pa = $&on_pa"
echo "off_pa = $&off_pa"
echo "off_share_pct = $&off_share_pct"
.endc
.end
