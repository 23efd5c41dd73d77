.subckt volpin_buf VDD VSS IBIAS VIN OUT

* BIAS FROM IBIAS
* Native at VGS = 0 sinks about 1 nA (0.2 to 9 nA over the corners), so an open IBIAS falls to VSS and every current below is off.
xpd IBIAS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IBIAS diode and 1:1 mirror
xnb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA tail, wide for a low VDS,sat at ss and 1.6 V, long L for output resistance
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpt TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* INPUT FILTER
* Long native at VGS = 0 as a pseudo-resistor, 0.4 Gohm at tt and 0.06 to 3 Gohm over the corners, so it
* tracks the core current. The gate is on VIN, so SENSE follows VREF up at power-up through a forward
* diode, while a rise of SENSE above VIN meets a current limit.
xr VIN VIN SENSE VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 pF takes the pair's turn-on and turn-off charge (about 26 fC) and the ripple through its well. It
* holds SENSE to a 5 mV step, and the RC of 2 ms at tt feeds that charge into VREF slowly against the
* core's output resistance: 2 pF let VREF move 2.2 times as far, and 4 pF left 0.28 mV at ff, 0 C.
* ATEST is within 0.5 mV of its final value 5.5 ms after IBIAS is applied at tt and 28 ms at ss, 0 C,
* inside the tester's waits.
xc1 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc3 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc5 SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Cwire_sense SENSE VSS 5f

* INPUT PAIR
* 100 um2 each for offset, well on VDD. Wide and short (W/L = 100) so the pair turns on at a low
* overdrive: the channel charge that moves SENSE is a quarter less than at L = 2, and the drain's
* pull on the threshold still leaves a systematic offset under 0.4 mV.
xp1 D1 SENSE TAIL VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xp2 OUT OUT TAIL VDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* LOAD
* The follower output device sits at VDS = VIN, where the kit nfet carries 3 to 9% less than at 0.5 V.
* The lvt diode drops the mirror input drain to VT(nfet) - VT(lvt), about 100 mV at every corner,
* so both mirror devices see a similar VDS.
xn5 D1 D1 X VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=8 ad=6.38 as=6.38 pd=44.58 ps=44.58
* 160 um2 each for matching, weak inversion
xn3 X D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 OUT D1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends
