Volpin VREF kick from entering and leaving test mode, ATEST starting at 0 V and at VDD
.include benches/macro.spice

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* TESTER
* Each event starts from the operating point of the state before it, so it is settled, and steps
* IBIAS, TEST_EN or both at 0.1 ms (1 us and 5 ns edges). ATEST is held through 10 Gohm.
.param ibias_from=0 ibias_to=0 test_from=0 test_to=0 atest_hold=0
Ibias 0 ibias PWL(0 {1u*ibias_from} 0.1m {1u*ibias_from} 0.101m {1u*ibias_to})
Rbias_out ibias 0 100Meg
Vtest test_en_drv 0 PWL(0 {vdd*test_from} 0.1m {vdd*test_from} 0.100005m {vdd*test_to})
Rtest test_en_drv test_en 1k
Vhold atest_drv 0 {vdd*atest_hold}
Rhold atest_drv atest 10G

.control
set num_threads=1
save v(vref)

* EVENTS
* The tester's sequence applies and releases IBIAS and TEST_EN together. TEST_EN alone with
* IBIAS on and IBIAS alone with TEST_EN low are counted as well.
set events = ( enter_atest_low exit_atest_low enter_atest_high exit_atest_high test_rise_atest_low test_fall_atest_low test_rise_atest_high test_fall_atest_high ibias_on ibias_off )
set ibias_from = ( 0 1 0 1 1 1 1 1 0 1 )
set ibias_to = ( 1 0 1 0 1 1 1 1 1 0 )
set test_from = ( 0 1 0 1 0 1 0 1 0 0 )
set test_to = ( 1 0 1 0 1 0 1 0 0 0 )
set hold = ( 0 0 1 1 0 0 1 1 0 0 )

foreach k 1 2 3 4 5 6 7 8 9 10
  alterparam ibias_from = $ibias_from[$k]
  alterparam ibias_to = $ibias_to[$k]
  alterparam test_from = $test_from[$k]
  alterparam test_to = $test_to[$k]
  alterparam atest_hold = $hold[$k]
  reset
  tran 1u 1.2m 0 2u
  wrdata toggle_$events[$k].txt v(vref)
  destroy all
end
.endc
.end
