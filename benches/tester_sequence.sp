Volpin trim code steps in test mode and ATEST noise
.include spice/volpin.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 test_en curv_en ibias vref atest volpin
.param curv=0
Vcurv curv_en_drv 0 {vdd*curv}
Rcurv curv_en_drv curv_en 2k

* LOADS
Ccomparator vref 0 200f
Ctester atest 0 10p

Vsupply vdd_src 0 DC {vdd} AC 1
Rsupply vdd_src vdd 1

* TESTER
* Test mode from the operating point: IBIAS on, TEST_EN high, ATEST held through 10 Gohm.
Ibias 0 ibias 1u
Rbias_out ibias 0 100Meg
Vtest test_en_drv 0 {vdd}
Rtest test_en_drv test_en 1k
Rhold atest 0 10G

* TRIM STEPS
* Code 16, then 31, 0 and 16 again at 1, 91 and 181 ms, driven from the rail with 5 ns edges
* through the 2 kohm of the host's latches. Each code is held 90 ms, the longest code-change
* wait and a 10 ms reading; the post script reads each step at its own temperature's wait.
.param period=90m first=1m edge=5n
Vtrim_low trim_low_drv 0 PWL(0 0 {first} 0 {first+edge} {vdd}
+ {first+period} {vdd} {first+period+edge} 0)
Vtrim_high trim_high_drv 0 PWL(0 {vdd} {first+period} {vdd} {first+period+edge} 0
+ {first+2*period} 0 {first+2*period+edge} {vdd})
Rtrim0 trim_low_drv trim0 2k
Rtrim1 trim_low_drv trim1 2k
Rtrim2 trim_low_drv trim2 2k
Rtrim3 trim_low_drv trim3 2k
Rtrim4 trim_high_drv trim4 2k

.control
set num_threads=1
save v(atest) v(vref)
tran 50u 272m 0 200u
wrdata tester_sequence.txt v(atest) v(vref)

* NOISE AT CODE 16
* KLU breaks .noise, so the sparse solver is set here.
delete all
option sparse
noise v(atest, vref) Vsupply dec 20 0.1 100k
setplot noise1
wrdata tester_sequence_noise.txt onoise_spectrum
setplot noise2
let noise_total_uv = onoise_total*1e6
echo "noise_total_uv = $&noise_total_uv"
.endc
.end
