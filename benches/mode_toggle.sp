Volpin VREF after each CURV_EN edge with the trim code held
.include benches/macro.spice

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1
Rbias_out ibias 0 100Meg
Vtest test_en_drv 0 0
Rtest test_en_drv test_en 1k
Rhold atest 0 10G

.control
set num_threads=1
save v(vref)

* EDGES
* Each edge starts from the operating point of the mode before it, so that mode is settled.
alterparam curv_edge = 1m
alterparam curv = 0
alterparam curv_to = 1
reset
tran 5u 40m 0 20u
wrdata mode_rise.txt v(vref)
destroy all

alterparam curv = 1
alterparam curv_to = 0
reset
tran 5u 40m 0 20u
wrdata mode_fall.txt v(vref)
.endc
.end
