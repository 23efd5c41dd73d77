.subckt volpin_core VDD VSS VX VREF

* NATIVE LOAD
* Both natives sit at VGS = 0 and carry the core current as leakage. The upper device is nine
* fingers wide so that, with its larger body effect, it still feeds the lower one in saturation.
XM3B VDD NL NL VSS sky130_fd_pr__nfet_05v0_nvt w=92.7 l=4 nf=9 ad=14.94 as=14.94 pd=105.9 ps=105.9
XM3A NL VX VX VSS sky130_fd_pr__nfet_05v0_nvt w=10.3 l=4 ad=2.987 as=2.987 pd=21.18 ps=21.18 ; sets I_core, 1.39 nA at tt 27 C and 0.156 nA at ss 0 C

* M2 BASE UNITS
* Long lvt units for a low VT2, identical to the trim units. Eighteen of them put the nominal
* best codes at 12, 18 and 27 (ss, tt, ff), about four codes above the middle of the spread
* that the M1 fingers' mismatch gives.
XM2_1 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_2 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_3 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_4 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_5 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_6 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_7 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_8 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_9 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_10 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_11 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_12 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_13 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_14 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_15 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_16 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_17 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2_18 VX VX VREF VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58

* M1
* Thirty-two short, narrow fingers in parallel. L = 0.22 sits on the reverse short-channel peak
* of VT1 and away from the model bin edges at 0.18 and 0.25. The count sets WL = 7 um2 for matching.
* VDS = VREF is about 6 phi_t, so M1 sits at the edge of weak-inversion saturation rather than in
* triode. Its drain term ln(1 - exp(-VREF/phi_t)) is then below 0.3% and the sizing equations hold.
XM1_1 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_2 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_3 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_4 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_5 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_6 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_7 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_8 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_9 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_10 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_11 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_12 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_13 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_14 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_15 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_16 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_17 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_18 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_19 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_20 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_21 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_22 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_23 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_24 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_25 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_26 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_27 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_28 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_29 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_30 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_31 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_32 VREF VX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends volpin_core
