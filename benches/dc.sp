Volpin VREF at mid code, at the trim ends and against supply
.include benches/macro.spice
.include benches/tester.spice
.param ibias_on=0 test_on=0 atest_hold=0

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

.control
set num_threads=1
save v(vref)

* TRIM ENDS
alterparam code = 0
reset
op
let vref_code0_mv = v(vref)*1e3
echo "vref_code0_mv = $&vref_code0_mv"
alterparam code = 31
reset
op
let vref_code31_mv = v(vref)*1e3
echo "vref_code31_mv = $&vref_code31_mv"

* MID CODE
alterparam code = 16
reset
op
let vref_mv = v(vref)*1e3
echo "vref_mv = $&vref_mv"

* LINE SENSITIVITY
* Separate operating points at the supply ends, the first read back from its own plot.
* A DC sweep carries each point over from the last, so a change of well under reltol
* reads as zero, and an echoed value keeps only six digits.
alterparam vdd = 1.6
reset
op
let vref_low = v(vref)
set low_plot = $curplot
alterparam vdd = 2.0
reset
op
let vref_step = v(vref) - {$low_plot}.vref_low
let ls_pct_per_v = abs(vref_step)/(0.5*(v(vref) + {$low_plot}.vref_low)*0.4)*100
let vref_step_uv = vref_step*1e6
echo "vref_step_uv = $&vref_step_uv"
echo "ls_pct_per_v = $&ls_pct_per_v"
.endc
.end
