Volpin trim groups against their binary weights
.param sel=-1

Xtrim vx vref 0 en0 en1 en2 en3 en4 volpin_trim

* CORE OPERATING POINT
* A second array at mid code under the core's schematic settles VX and VREF at the corner's own
* operating point, and the array under test is held there through 1 kohm.
.include spice/volpin_core.spice
Xcore_ref vdd 0 vx_ref vref_ref volpin_core
Xtrim_ref vx_ref vref_ref 0 0 0 0 0 vdd volpin_trim
Vsupply vdd 0 {vdd}
Evx vx_src 0 vx_ref 0 1
Rvx vx_src vx_sense 1k
Vvx vx vx_sense 0
Evref vref_src 0 vref_ref 0 1
Rvref vref_src vref 1k

* ENABLES
* Only the group named by sel is driven to the rail, with the control logic's output resistance.
Ven0 en0_drv 0 {sel == 0 ? vdd : 0}
Ven1 en1_drv 0 {sel == 1 ? vdd : 0}
Ven2 en2_drv 0 {sel == 2 ? vdd : 0}
Ven3 en3_drv 0 {sel == 3 ? vdd : 0}
Ven4 en4_drv 0 {sel == 4 ? vdd : 0}
Ren0 en0_drv en0 2k
Ren1 en1_drv en1 2k
Ren2 en2_drv en2 2k
Ren3 en3_drv en3 2k
Ren4 en4_drv en4 2k

.control
set num_threads=1
save i(vvx) v(vx_ref) v(vref_ref)

* ALL GROUPS OFF
* Each op starts a new plot, so the currents are carried in shell variables.
op
let current = -i(vvx)
set leak = $&current

* ONE GROUP AT A TIME
alterparam sel = 0
reset
op
let current = -i(vvx) - ($leak)
set i0 = $&current
alterparam sel = 1
reset
op
let current = -i(vvx) - ($leak)
set i1 = $&current
alterparam sel = 2
reset
op
let current = -i(vvx) - ($leak)
set i2 = $&current
alterparam sel = 3
reset
op
let current = -i(vvx) - ($leak)
set i3 = $&current
alterparam sel = 4
reset
op
let current = -i(vvx) - ($leak)
set i4 = $&current

* RATIOS
let ratio1 = ($i1)/($i0)
let ratio2 = ($i2)/($i0)
let ratio3 = ($i3)/($i0)
let ratio4 = ($i4)/($i0)
let error1 = abs(ratio1/2 - 1)
let error2 = abs(ratio2/4 - 1)
let error3 = abs(ratio3/8 - 1)
let error4 = abs(ratio4/16 - 1)
let worst = error1
if error2 > worst
  let worst = error2
end
if error3 > worst
  let worst = error3
end
if error4 > worst
  let worst = error4
end
let ratio_error_pct = worst*100
let group0_na = ($i0)*1e9
let leak_pa = ($leak)*1e12
echo "group0_na = $&group0_na"
echo "leak_pa = $&leak_pa"
let vx_mv = v(vx_ref)*1e3
let vref_mv = v(vref_ref)*1e3
echo "vx_mv = $&vx_mv"
echo "vref_mv = $&vref_mv"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "ratio4 = $&ratio4"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
