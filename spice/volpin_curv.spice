.subckt volpin_curv VDD VSS VX VREF CURV CURV_N

* SWITCHES
* XC parks the well at VREF while the branch is off, so every junction of the branch sits at zero
* bias. A floating well would settle below VREF and pull current out of it.
XS VX CURV WELL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; passes under 1 nA
XC WELL CURV_N VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* JUNCTION LEAKER
* The drain of this pfet is a comb of 29 p+ fingers, 0.42 x 20 um at 0.69 um pitch, in the
* switched well. Its sidewall leakage rises about 4,700 times from 0 to 70 C and gives the hot end
* of the correction. The comb must be drawn and extracted as this pfet's drain: netlisted as the
* kit's p+/n-well diode, the same edge leaks 2.5 times more at 70 C and rises more steeply.
XJ VREF VREF VREF WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=243.6 as=0.1218 pd=1184.4 ps=1.42 ; 1184 um of edge

* NATIVE LEAKER
* A copy of M3A with its gate on VSS tracks I_core over process, so its share of the branch is
* the same at every corner and rises only about 2.4 times from 0 to 70 C.
XN WELL VSS VREF VSS sky130_fd_pr__nfet_05v0_nvt w=10.3 l=4 ad=2.987 as=2.987 pd=21.18 ps=21.18

* WELL TO SUBSTRATE
* The well's junction to the substrate is left out, because the extraction has no device for
* it. On the schematic the kit's n-well to p-well card, sized for the 21.84 x 23.10 um well,
* carried 0.07% of the branch current at ff, 70 C.

* RECENTRING FINGERS
* Six more M1 fingers in the core's size, switched in at their common source with the branch.
* They raise S1 by 6/32, whose PTAT step in VREF takes back most of the branch's own mean slope
* and returns every best code to about where the normal mode has it.
XSM SRC CURV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_1 VREF VX SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_2 VREF VX SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_3 VREF VX SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_4 VREF VX SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_5 VREF VX SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_6 VREF VX SRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK CANCELLATION
* Turning the branch on lifts the well by VX - VREF, and the comb's junction capacitance kicks
* VREF up by about 2.5 mV before the loop pulls it down to the new value. At the same edge XDB
* drops this MIM capacitor's free plate from VREF to VSS, which takes about 30 fC back out of
* VREF. Turning the branch off shorts its plates again and moves no charge.
XK DUMP VREF sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF, bottom plate on VREF
XDA DUMP CURV_N VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB DUMP CURV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends volpin_curv
