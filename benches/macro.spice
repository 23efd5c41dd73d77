* MACRO UNDER TEST
.include spice/volpin.spice
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 test_en curv_en ibias vref atest volpin

* TRIM PINS
* The host drives TRIM from fuse latches on the same rail, so each pin follows
* VDD times its bit, through the latch's output resistance.
.param code=16
Etrim0 trim0_drv 0 vdd 0 {code-2*floor(code/2)}
Etrim1 trim1_drv 0 vdd 0 {floor(code/2)-2*floor(code/4)}
Etrim2 trim2_drv 0 vdd 0 {floor(code/4)-2*floor(code/8)}
Etrim3 trim3_drv 0 vdd 0 {floor(code/8)-2*floor(code/16)}
Etrim4 trim4_drv 0 vdd 0 {floor(code/16)-2*floor(code/32)}
Rtrim0 trim0_drv trim0 2k
Rtrim1 trim1_drv trim1 2k
Rtrim2 trim2_drv trim2 2k
Rtrim3 trim3_drv trim3 2k
Rtrim4 trim4_drv trim4 2k

* MODE PIN
* CURV_EN comes from the same fuse latches as TRIM. curv=1 runs the curvature mode, and a
* bench that toggles the mode steps the pin to curv_to at curv_edge.
.param curv=0 curv_to={curv} curv_edge=10
Vcurv curv_en_drv 0 PWL(0 {vdd*curv} {curv_edge} {vdd*curv} {curv_edge+5n} {vdd*curv_to})
Rcurv curv_en_drv curv_en 2k

* LOADS
Ccomparator vref 0 200f
Ctester atest 0 10p
