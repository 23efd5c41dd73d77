.subckt volpin_buf VDD VSS IBIAS VIN OUT

* BIAS FROM IBIAS
* Native at VGS = 0 sinks about 1 nA (0.2 to 9 nA over the corners), so an open IBIAS falls to VSS and every current below is off.
xpd IBIAS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IBIAS diode and 1:1 mirror
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA units, wide for a low VDS,sat at ss and 1.6 V, long L for output resistance
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpt TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT FILTER
* Long native at VGS = 0 as a pseudo-resistor, 0.23 Gohm at tt and 0.03 to 1.8 Gohm over the corners, so it
* tracks the core current. The gate is on VIN, so SENSE follows VREF up at power-up through a forward
* diode, while a rise of SENSE above VIN meets a current limit. Its SENSE-side junction leaks 1.2 fA at
* 27 C and 40 fA at 70 C, which drops across it and reads as offset drift, so L is 12.5 and not 25.
xr VIN VIN SENSE VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=12.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 7 pF takes the ripple through the pair's well and, with the pseudo-resistor, feeds what is left of the
* pair's turn-on and turn-off charge into VREF slowly against the core's output resistance.
xc1 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc3 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc5 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc6 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc7 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 72 fF to PB cancels most of the pair's channel charge: PB falls by about 0.67 V as TAIL rises by
* 0.58 V when IBIAS is applied, and rises again as TAIL falls when it is released.
xck SENSE PB sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Cwire_sense SENSE VSS 5f

* INPUT PAIR
* 100 um2 each for offset, well on VDD. At W/L = 11 the pair's gm/ID falls from 27 to 70 C as the
* mirror's does, so a mirror VT mismatch gives the same offset at both temperatures. At W/L = 100
* the pair's gm/ID barely moves, which spread the drift by 37 uV.
xp1 D1 OUT TAIL VDD sky130_fd_pr__pfet_01v8 w=33 l=3 ad=9.57 as=9.57 pd=66.58 ps=66.58
xp2 D2 SENSE TAIL VDD sky130_fd_pr__pfet_01v8 w=33 l=3 ad=9.57 as=9.57 pd=66.58 ps=66.58

* FIRST-STAGE LOAD
* 160 um2 each for matching, weak inversion. Both drains sit at one VGS, since D2 is the gate of a
* second stage at the same current density.
xn3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OUTPUT STAGE
* 5 uA source for the output pole against the 10 pF on ATEST
xpo1 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo2 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo3 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo4 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpo5 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Ten units at the mirror's W/L and current, so D2 sits at D1's voltage. L = 4 instead of 8 quarters
* the gate load on D2. It leaves D2 15 mV above D1 at every corner and temperature, 77 uV of offset.
xno1 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno2 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno3 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno4 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno5 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno7 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno8 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno9 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xno10 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Miller capacitance, 4.8 pF
xcc1 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc3 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc4 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc5 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends
