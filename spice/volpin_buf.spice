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
* 53 fF to PC cancels most of the pair's channel charge (below)
xck SENSE PC sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

* INPUT PAIR
* At W/L = 11 the pair's gm/ID falls from 27 to 70 C as the mirror's does, so a mirror VT mismatch
* gives the same offset at both temperatures. At W/L = 25 and 100 the pair's gm/ID moves less, which
* spread the drift by 15 and 37 uV. 146 um2 each, since a current-factor mismatch still drifts by
* its share of the pair's ID/gm change, 6 uV per 0.1%. The well is NW, which holds still in normal mode.
* Each device is two fingers of half its width, drawn in common centroid, and every finger keeps
* its own mismatch draw.
xp1_1 D1 OUT TAIL NW sky130_fd_pr__pfet_01v8 w=20 l=3.65 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1_2 D1 OUT TAIL NW sky130_fd_pr__pfet_01v8 w=20 l=3.65 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2_1 D2 SENSE TAIL NW sky130_fd_pr__pfet_01v8 w=20 l=3.65 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp2_2 D2 SENSE TAIL NW sky130_fd_pr__pfet_01v8 w=20 l=3.65 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FIRST-STAGE LOAD
* 240 um2 each for matching, weak inversion. Both drains sit at one VGS, since D2 is the gate of a
* second stage at the same current density. A larger mirror costs phase margin through the D1 pole.
* Two fingers each, drawn as the pair.
xn3_1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
xn3_2 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
xn4_1 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
xn4_2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=12.25 l=9.8 ad=3.5525 as=3.5525 pd=25.08 ps=25.08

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

* CHARGE CANCELLATION
* PC falls by about 1 V when IBIAS is applied, as TAIL rises by about 0.6 V, and rises again when IBIAS
* is released. With IBIAS open, PC sits a leakage-level drop below VDD behind a long pfet and is held
* to VSS, so VDD ripple no longer reaches SENSE through xck. The units sit after the older devices in
* the netlist to keep the mismatch draws of those.
xnc PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch PC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=5.5 ; 0.25 pF, long and low to fit the strip under the MIM array

* PAIR WELL
* The pair's own well, fed from VDD through a pfet diode at its leakage current and held by 8 pF. On
* VDD the well coupled 1.4% of the ripple onto SENSE through the gate. The well must hold the same
* level in both modes, so it gets no switch. The 8 pF holds it when OUT slews from an ATEST left at
* VDD and pulls it down through the OUT-side gate.
xpw NW NW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcw1 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw2 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw3 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw4 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw5 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw6 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw7 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcw8 NW VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends
