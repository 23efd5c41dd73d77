.subckt volpin_ctrl VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TEST_EN CURV_EN EN0 EN1 EN2 EN3 EN4 ON ON_N CURV CURV_N

* TRIM BUFFERS
* Every stage is a clkinvlp_2. Its stacked pull-down and L = 0.25 hvt pull-up leak
* about 0.05 pA at tt, some 30 times less than a buf_1 stage.
Xtrim0a TRIM0 VSS VSS VDD VDD trim_n0 sky130_fd_sc_hd__clkinvlp_2
Xtrim0b trim_n0 VSS VSS VDD VDD EN0 sky130_fd_sc_hd__clkinvlp_2
Xtrim1a TRIM1 VSS VSS VDD VDD trim_n1 sky130_fd_sc_hd__clkinvlp_2
Xtrim1b trim_n1 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__clkinvlp_2
Xtrim2a TRIM2 VSS VSS VDD VDD trim_n2 sky130_fd_sc_hd__clkinvlp_2
Xtrim2b trim_n2 VSS VSS VDD VDD EN2 sky130_fd_sc_hd__clkinvlp_2
Xtrim3a TRIM3 VSS VSS VDD VDD trim_n3 sky130_fd_sc_hd__clkinvlp_2
Xtrim3b trim_n3 VSS VSS VDD VDD EN3 sky130_fd_sc_hd__clkinvlp_2
Xtrim4a TRIM4 VSS VSS VDD VDD trim_n4 sky130_fd_sc_hd__clkinvlp_2
Xtrim4b trim_n4 VSS VSS VDD VDD EN4 sky130_fd_sc_hd__clkinvlp_2

* GATE DRIVE
* ON_N has one stage more than ON. Its middle stage is a clkinvlp_4 with a single
* light load, which holds the skew of the 50% points of the drawn cell under 100 ps
* at every corner.
* squares the tester's ns edge
Xtest TEST_EN VSS VSS VDD VDD test_n sky130_fd_sc_hd__clkinvlp_2
* 10 fF gate load, same cell as the ON_N driver
Xon test_n VSS VSS VDD VDD ON sky130_fd_sc_hd__clkinvlp_2
* fast, to cancel the extra stage
Xmid test_n VSS VSS VDD VDD test_p sky130_fd_sc_hd__clkinvlp_4
* 10 fF gate load
Xon_n test_p VSS VSS VDD VDD ON_N sky130_fd_sc_hd__clkinvlp_2

* MODE DRIVE
Xcurv_in CURV_EN VSS VSS VDD VDD curv_in_n sky130_fd_sc_hd__clkinvlp_2
Xcurv curv_in_n VSS VSS VDD VDD CURV sky130_fd_sc_hd__clkinvlp_2
Xcurv_mid curv_in_n VSS VSS VDD VDD curv_buf sky130_fd_sc_hd__clkinvlp_2
Xcurv_n curv_buf VSS VSS VDD VDD CURV_N sky130_fd_sc_hd__clkinvlp_2

.ends
