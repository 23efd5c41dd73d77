Design notes
============

Each entry is a design failure met on the way, with its cause and the fix.
Where no run is named, a figure comes from ``signoff sim`` of the bench named,
at the corner named. Entries before the layout section are from the schematic;
later ones say whether the core, trim array and filter were extracted.

Reference core
--------------

- **The first core was PTAT at every S2.** With M1 at W = 1, L = 4 and lvt M2
  units of W = 1, L = 8, the slope was +0.2 to +0.4 mV/K at every ratio, and a
  zero slope needed VREF near 75 mV. The cause is the one the design review
  found (R4): n1 - n2 is about 0.2 on a core current that rises about 4.7%/K,
  and VT1 - VT2 was too small to carry the optimum above 120 mV. We moved M1 to
  L = 0.22, on the reverse short-channel peak of VT1, and made the M2 units long
  and wide (W = 6.5, L = 3). The zero-slope VREF is now about 153 mV at tt with
  low curvature.
- **M1 is at the edge of weak-inversion saturation, not in triode.** With VREF
  at 150 mV, VDS1 is about 6 phi_t. This cannot be avoided with VREF at least
  120 mV. The drain term ln(1 - exp(-VREF/phi_t)) is then below 0.3%, so the
  sizing equations still hold. We keep the plan's circuit and record the
  deviation here.
- **The native stack gave 0.54 nA instead of 1.3 nA.** At W = 4, L = 4 the body
  effect of M3A (its source sits at VX) cuts the native current about three
  times. M3A was widened to W = 10.3 and M3B kept at nine times its width.
- **The first sizing script was 30 times off.** It held I_SQ constant over
  temperature as the thesis does, but I_SQ from the gm/ID method rises two to
  three times from 0 to 70 C in the kit's models, which corrupted dVT/dT. VT(T)
  is now taken as the gate voltage that carries the operating current density
  with I_SQ held at its 35 C value.
- **The thesis's A and B for phi_t/2 to phi_t are a line through the two ends.**
  A least-squares fit gives A = -1.35 and B = 1.93 against the thesis's -1.4 and
  1.94. The script fits over the chosen VREF range by least squares.

- **The trim range was off centre.** With W = 6.5 M2 units the best codes were
  10, 17 and 26 at ss, tt and ff (trim bench, ``signoff sim`` at each corner),
  so a die whose slope mismatch shifts the optimum by about 1.7 codes per
  sigma would run past code 31 at ff within 3 sigma. The units are now
  W = 7, which puts the best codes at 8, 14 and 23 with 28, 21 and 15 ppm/C.

- **Mismatch put every die's best code three to five codes under the
  nominal.** The 32 M1 fingers are separate mismatch draws of about 14 mV each
  in VT, and a sum of weak-inversion currents is stronger than its mean device,
  by an amount that shrinks as 1/T. That adds a positive slope of about
  7.5 uV/K, so with 22 base units the best codes of 16 samples fell at 3 to 6
  (ss), 9 to 13 (tt) and 16 to 21 (ff) while the nominal ones were 8, 14 and 23.
  We moved the range up by four codes with 18 base units. The nominal best
  codes are now 12, 18 and 27, and ``make trim-mismatch`` (30 samples a corner)
  puts every sample's best code at 7 to 10 (ss), 13 to 17 (tt) and 20 to 25
  (ff) on the schematic, with a worst trimmed TC of 34.8 ppm/C, and at 8 to 10,
  14 to 16 and 21 to 25 with core, trim and filter extracted, worst 35.0 ppm/C.
  The largest slope step grew from 3.7 to 4.5 uV/K, inside the plan's 5 uV/K.
- **The line sensitivity was read inside the solver's tolerance.** The dc
  bench took it from a DC sweep of VDD, whose VREF steps of a few uV sat at the
  level of the solver's tolerance and printed with too few digits, so the
  figure moved with unrelated changes. It now comes from two operating points
  at 1.6 and 2.0 V, each after a reset (which also drops an earlier
  ``alter``), with the first VREF carried to the second by name and echoed with
  enough digits: 0.00007 to 0.00024 %/V at the three corners, core, trim and
  filter extracted.

Test buffer
-----------

- **The plain five-transistor load gave +5.2 mV offset at VREF = 80 mV.** The
  follower's output nfet sits at VDS = VREF, where the kit's nfet carries about
  9% less than at 0.5 V, while its mirror input sits at VDS = VGS. An lvt diode
  in series with the mirror input drops that drain to VT(nfet) - VT(lvt), about
  100 mV at every corner, so both mirror devices see a similar VDS. The
  systematic offset is now -0.9 to -1.3 mV at the VREF of every code and corner.
- **A 0.42/20 nfet failed the model's parameter check at ss** ("Pclm not
  positive"), and the nfet bins stop at L = 20. That device was dropped.
- **A TEST_EN edge kicked VREF by 2 to 4.5 mV** (scratch bench with a 36 Mohm
  and 7 pF stand-in for VREF), 0.9 to 1.3 mV on the whole macro. Closing the gate
  shares the follower output with the 10 pF on ATEST, so the output jumps to
  ATEST's old voltage within 10 ns and the follower slews with its pair fully
  unbalanced. The tail node moves by -74 or +57 mV and couples into VREF through
  the 240 fF gate capacitance of the VREF-side input device. A pair small enough
  for the kick (about 25 um2) misses the 4 mV ATEST limit on mismatch, and reshaping
  the pair (100/1, 200/0.5) helped by less than a factor of two.
- **VDD ripple reached VREF through the input pair's well.** The 100 um2 input
  device over its VDD well coupled 105 to 190 fF from VDD onto VREF, which gave
  2.5 to 2.8 mV under the 50 MHz ripple against 1 mV, and limited PSR at 100 Hz
  to -35.7 dB at ss, where the VREF pole is below 100 Hz. The plan's budget for
  all such coupling is 40 fF.
- **Fix for both: an RC between VREF and the input pair.** A native
  nfet_05v0_nvt of W = 1, L = 25 with its gate on VREF is a pseudo-resistor of
  0.44 Gohm at tt, 3.3 at ss and 0.06 at ff, tracking the core's own native
  current. 2 pF of MIM on the buffer side (node SENSE) takes the slewing charge
  and the ripple. The kick is now 0.016 to 0.088 mV and the ripple 0.015 to
  0.036 mV at the three corners, PSR at 100 Hz is -55 dB or better, and the DC
  error it adds is under 3 uV at ff, 70 C. The price is the time constant on
  SENSE, which the tester must wait out after applying IBIAS (3.6 ms at tt,
  30 ms at ss, 0 C), and 3 ms more settling at ss from the extra 2 pF. Two natives
  in series were tried and gave 58 ms at ss, so one is kept. The gate is on VREF
  and not on SENSE, because with the gate on SENSE the node would trail VREF at
  the resistor's limit current at power-up. SENSE later went to 5 pF (entry
  on entering and leaving test mode, below).
- **The plan's 10 ms wait after IBIAS became too short with the RC.** At ss,
  0 C, applying IBIAS lifts SENSE 13.6 mV above VREF, and it drains with a time
  constant near 9 ms, so a reading 10 ms later was 3.7 mV off and missed 4 mV on
  one of 10 mismatch samples (scratch run of the review pass). At ss, 27 C the
  residual of 0.15 mV at 10 ms would bias the tester's slope by about 1.5 codes.
  We kept the RC, whose kick margin is large, and set the datasheet's waits to
  20 ms from 27 C up and 50 ms below. The function bench now prints the ATEST
  error at that wait, 0.81 to 1.19 mV at the three corners.

- **Entering and leaving test mode kicked VREF by up to 0.57 mV.** The tester
  applies IBIAS and TEST_EN together, and the old toggle bench kept IBIAS on
  across the TEST_EN edge, so it never saw the buffer turn on. With the whole
  sequence counted (core, trim and filter extracted), VREF moved 0.42 mV on
  entry and 0.57 mV on exit at tt, 0.26 and 0.41 mV at ss and 0.42 and 0.54 mV
  at ff. The pair's channel charge changes by about 34 fC as its tail turns on
  or off, which moved the 2 pF on SENSE by 16 mV; the pseudo-resistor then
  drove that charge into VREF faster than the core's output resistance could
  hold it. Tried in scratch runs at tt: the pair's well on its tail (2.4 mV,
  worse, since the gate then sees the whole well move), the same 100 um2 with
  2 pF at W/L = 25/4 (0.90 mV), 10/10 (1.75 mV) and 100/1 (0.38 mV), and 200/0.5
  with 4 pF (0.20 mV, little better than 100/1 with 4 pF at 0.21 mV, on a
  channel half as long). Fix: the pair is W = 100, L = 1, whose lower overdrive
  moves about a quarter less charge, and SENSE has 5 pF, which holds its step
  to about 5 mV and stretches its time constant, so the charge reaches VREF at
  a lower current. With 4 pF the three corners gave 0.214, 0.131 and 0.207 mV,
  but ``make crossings`` found 0.280 mV at ff, 0 C, 2.0 V, over the plan's 0.25
  mV; 5 pF gives 0.176 mV at tt, 0.104 mV at ss, 0.170 mV at ff and 0.230 mV at
  ff, 0 C (toggle bench). The price is the wait on SENSE. ATEST is within 0.5
  mV of its reading 5.5 ms after IBIAS at tt and 27.9 ms at ss, 0 C (function
  bench). At ss, 27 C (scratch run of the function deck) the residual at 20 ms
  is still 0.10 mV, which the tester's slope between 27 and 70 C would read as
  2.4 uV/K, half a code (R11), and 0.02 mV at 30 ms, so the datasheet's wait
  from 27 C up went from 20 to 30 ms. After a full-range code step in test mode
  (scratch run, code 31 to 0 and back), ATEST is 0.5 mV from its settled
  reading after 20 ms and under 0.1 mV after 30 ms at ss, 27 C, and 0.4 mV
  after 80 ms at ss, 0 C, so the code-change waits are 30 and 80 ms. With ATEST
  held at VDD before test mode instead of 0 V (scratch run), ATEST settles in
  6.4 ms at tt and 28.2 ms at ss, 0 C, inside the same waits. Settling after
  power-up at ss_0C_1v60 grew from 11.84 to 19.65 ms (startup bench), since
  SENSE follows VREF up through the pseudo-resistor, inside the plan's 25 ms.
- **The ATEST error left little room under mismatch at ss, 70 C.** With the
  L = 2 pair, the error under 30 samples reached 3.58 mV at ss, 70 C, 1.6 V
  on a systematic part of about 1.9 mV. The L = 1 pair's drains sit at
  0.53 V and at VREF, and its drain-induced threshold shift now opposes the
  mirror's residual, so the systematic error is 0.21 to 0.32 mV at the three
  corners (atest bench). ``make atest-mismatch`` gives a worst of 2.09 mV at
  ss_0C_1v60, 2.14 mV at ff_70C_2v00 and 2.88 mV at ss, 70 C, 1.6 V, and
  the atest bench 2.05 mV at tt, all 30 samples. The fifth MIM unit on SENSE
  moved the mismatch draws of the buffer devices after it in the netlist, so
  the 4 pF and 5 pF runs are different sets of dies: with 4 pF the same runs
  gave 2.09, 2.29 and 2.64 mV, and 2.21 mV at tt.

Offset drift between the tester's two temperatures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tester takes the VREF slope from two readings of ATEST at code 16, at 27 C
and at 70 C, so the buffer's offset must not change between them. The buffer
is now a two-stage follower. The pair (pfet_01v8, W = 33, L = 3, since grown
to 40/3.65 as below) drives the mirror input D1 from its OUT side and the
first-stage output D2 from its SENSE side. D2 is the gate of ten nfet units (W = 10, L = 4) at the mirror's W/L and
current, which sink the output source against OUT, and 4.8 pF of MIM from D2 to
OUT sets the unity-gain frequency. Both mirror drains and both pair drains
therefore sit at one VGS. D2 is 15 mV above D1 at every corner and
temperature, from the output units' shorter channel, which gives 77 uV of
offset and no drift.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - IBIAS diode and PB leg
     - 1 uA each
   * - pair tail
     - 1 uA
   * - output stage
     - 5 uA
   * - PC leg (charge cancellation, below)
     - 1 uA

Figures in this subsection are with the buffer as a schematic and the core,
trim array and filter extracted.

- **The old follower's offset fell by 0.42 mV from 27 to 70 C** (atest_drift
  bench: -420.9, -485.8 and -361.1 uV at tt, ss and ff). Two terms of about
  1.25 mV each cancelled at 27 C only. The mirror output sat at VDS = VREF
  (152 mV at tt) and its input at 98 mV, both at the weak-inversion saturation
  edge, where the current carries 1 - exp(-VDS/phi_t), and the difference
  between the two grows as phi_t rises. The L = 1 pair's drains sat at 0.53 V
  and at VREF, and its drain-induced threshold shift opposed the mirror term.
  In scratch runs of the whole macro on a copy of the buffer in which a
  controlled source held the mirror input drain at OUT, the drift was -57, -51
  and -65 uV at tt, ss and ff, which is the pair term alone and nearly
  independent of temperature. With the pair's drain held at OUT instead it was
  -368, -442 and -296 uV (the mirror term), and with both held -3.4, -6.1 and
  -2.0 uV.
- **The spread of 37 uV came from the mirror's VT mismatch.** The corner models
  that the benches load vary only each device's threshold under mismatch
  (delvto, with 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8), not
  toxe, nfactor or voff. A 1 mV VT step on each device in turn (scratch runs at
  tt) put 30 and 27 uV of the 41 uV estimate on the two mirror devices. A
  mirror VT error reaches the input as gm_n/gm_p, which fell from 1.16 to 1.06
  between 27 and 70 C, because the mirror's gm/ID fell with 1/T (22.0 to
  19.6 /V) while that of the W/L = 100 pair barely moved (18.9 to 18.5 /V).
  In the kit's pfet the fall of gm/ID with temperature grows with current
  density. At 0.5 uA it is 1.6% at W/L = 100, 9.7% at 33/3 and 10.4% at 25/4,
  against 10.5% for the 20/8 mirror.
- **The pseudo-resistor's own junction leaks.** SENSE is fed from VREF only
  through the native, whose SENSE-side diffusion leaks 1.2 fA at 27 C and
  40 fA at 70 C at every corner. Across an L = 25 native this lowered SENSE at
  70 C by 3.9 uV at tt and 12.3 uV at fs, where the native's resistance is
  highest, so even a perfect amplifier would have drifted by -1.2 uV (sf) to
  -10.2 uV (fs) (scratch runs). The drop scales with the native's length.

We tried three designs:

1. **A two-stage follower with the old 100/1 pair**, the 20/8 mirror, four 20/8
   output units at 2 uA and 3.9 pF of Miller capacitance. The nominal drift was
   -4.0, -6.9, -2.5, -1.6 and -11.0 uV at tt, ss, ff, sf and fs, nearly all of
   it from the leak, and the spread stayed at 37 uV (scratch runs). The phase
   margin was 30 to 39 deg (stability bench), because the 20/8 output units put
   3 pF of gate on D2. It lost on the spread, at fs and on stability.
2. **A pair of W/L near 10 at 100 um2**, with 7.7 pF of Miller capacitance and
   4 uA in the output stage. The spread estimate fell to 1.2 uV with 33/3,
   0.8 uV with 25/4 and 4.6 uV with 40/2.5, against 9.7 uV for a
   pfet_01v8_hvt pair of 200/0.5 (VT steps at tt). The longer channel carries
   more charge when the tail turns on, so the kick rose from 0.171 mV with the
   100/1 pair in the same amplifier to 0.32 mV (33/3), 0.28 mV (40/2.5) and
   0.38 mV (25/4) at tt (toggle bench). 10 pF on SENSE brought 33/3 back to
   0.164 mV but doubled the time constant and kept the leak, and 15 pF behind
   an L = 12.5 native still gave 0.262 mV at ff, 0 C, 2.0 V, over the 0.25 mV
   that the project holds. It lost on the kick.
3. **The same pair with its charge cancelled.** When IBIAS is applied, TAIL
   rises by about 0.58 V while PB falls by 0.67 V, so 72 fF of MIM from SENSE
   to PB returns most of the pair's charge (with 5 pF on SENSE, the SENSE step on
   entry fell from 8.1 mV to 1.4 mV with 50 fF, scratch run at tt). The native is shortened to
   L = 12.5, which halves the leak drop, and SENSE has 7 pF. With 10 pF the
   settling time at ss, 0 C was 29.6 ms against the plan's 25 ms (startup
   bench), since SENSE is charged from VREF at power-up. The output units are
   10/4 at the mirror's W/L, which quarters the gate load on D2, so 4.8 pF
   gives 63 to 67 deg. With 5/2 units D2 sat 33 mV above D1 and the drift
   reached -10 uV at tt. This design is kept.

The figures of the kept design, from ``make atest-drift`` for the drift rows
and from ``signoff sim`` of each bench at the three corners otherwise:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - offset change, 27 to 70 C, nominal (uV)
     - -1.13
     - -2.75
     - -0.10
     - +0.45
     - -4.87
   * - the same, sigma of 30 samples (uV)
     - 3.55
     - 4.51
     - 2.90
     - 3.41
     - 3.55
   * - worst \|ATEST - VREF\| over 32 codes (mV)
     - 0.079
     - 0.081
     - 0.076
     -
     -
   * - the same, worst of 30 samples (mV)
     - 2.01
     - 2.01
     - 2.01
     -
     -
   * - VREF kick, worst event (mV)
     - 0.077
     - 0.113
     - 0.153
     -
     -
   * - buffer phase margin (deg)
     - 64.9
     - 66.8
     - 62.7
     -
     -
   * - \|ATEST - VREF\| at the code-change wait (mV)
     - 0.078
     - 0.180
     - 0.075
     -
     -
   * - \|ATEST - VREF\| at the IBIAS wait (mV)
     - 0.058
     - 0.155
     - 0.057
     -
     -

The offset's sigma over the samples is 0.93 mV, so its 3 sigma is 2.8 mV. One
of the 30 samples at ss changes by 10.7 uV, the largest single change at any
corner. ``make atest-mismatch`` gives a worst ATEST error of 2.02 mV at ss,
70 C, 1.6 V, where the old buffer gave 2.88 mV. Settling after power-up at
ss, 0 C is 22.53 ms (startup bench), and the kick is 0.151 mV at most at the
crossings (toggle bench on the crossings configuration). The waits are
unchanged. Entering test mode from a settled state at ss, 1.6 V (scratch run),
ATEST is within 1.1 uV of its settled offset 30 ms later at 27 C and within
0.1 uV at 70 C, and within 0.09 mV after 50 ms at 0 C. The 72 fF to PB couples
VDD onto SENSE as well, and PSR at 100 Hz is now -57.0 dB at tt and -56.2 dB
at ss (psr bench, -61.1 dB before). Core power with IBIAS open rose from 2.501
to 2.505 nW at tt (power bench), from the leakage of the output stage.

- **The 72 fF from SENSE to PB cost 4 dB of PSR in normal mode.** With IBIAS
  open, PB sits a subthreshold drop below VDD and follows it, so PSR at 100 Hz
  was -57.0, -56.2 and -73.9 dB at tt, ss and ff (psr bench). Without xck it
  was -61.3, -60.7 and -78.1 dB, only 0.7 dB inside the -60 dB that the plan
  holds at ss. A scratch deck made from the psr run at ss showed why. Even
  without xck, SENSE carried VDD at -36.9 dB, all of it through the pair's
  gate to its well on VDD. With the pair's bulk on a quiet source SENSE fell
  to -80.5 dB and VREF to -83.8 dB, which is the core's own figure (-83.5 dB
  with the buffer input disconnected).

We tried these ways of cancelling the pair's charge from a node that holds
still in normal mode (scratch copies of the buffer, psr and toggle benches,
PSR at 100 Hz and the worst toggle event at tt, ss and ff):

.. list-table::
   :header-rows: 1

   * - Candidate
     - PSR (dB)
     - Kick (mV)
   * - 72 fF to PB (the previous design)
     - -57.0, -56.2, -73.9
     - 0.077, 0.113, 0.153
   * - xck removed
     - -61.3, -60.7, -78.1
     - 0.394 at tt
   * - 5 pF of MIM from PB to VSS
     - -60.5, -59.9, -77.0
     - not run
   * - new node PC: nfet 1/4 from IBIAS (0.25 uA), pfet diode 0.42/8, 1 pF to VSS, 72 fF
     - -61.3, -60.7, -78.1
     - 0.214, 0.211, 0.126
   * - the same with 58 fF and 0.24 pF
     - -61.2, -60.6, -77.9
     - 0.101, 0.122, 0.127
   * - the same, pair in its own well NW (pfet diode 0.42/4 and 1 pF)
     - -89.9, -83.1, -86.1
     - 0.152 at tt and ff

PB's own gates (seven pfets of 16/4) couple it to VDD too strongly for a
capacitor to hold it. A separate node PC, sunk from IBIAS in test mode and
held by a small MIM otherwise, holds still and met both figures, but with
0.6 dB of PSR margin at ss, set by the pair's well. The pair therefore got a
well of its own, NW, fed through a pfet diode at its leakage current and held
to VSS. When the pair later grew for current-factor mismatch (below), the kick
rose, for two reasons:

- PC returns slowly when IBIAS is released, since its diode then carries only
  leakage, so the exit is cancelled less than the entry. Sinking PC at 1 uA
  (nfet 4/4) swings it by about 1 V instead of 0.7 V, so a smaller xck does
  the same work and the slow part of its return weighs less. The worst event
  fell from 0.197 to 0.164 mV.
- With ATEST left at VDD before test mode, OUT slews down by more than 1.5 V
  and pulls NW down through xp1's gate, and NW then pulls SENSE down through
  xp2's gate. With the 146 um2 pair that event was 0.260 mV at tt with 1 pF on
  NW, 0.221 mV with 2 pF and 0.197 mV with 4 pF, and 0.270 mV at
  ff, 0 C, 2.0 V (toggle bench on the crossings configuration) with 4 pF. A
  pfet from VDD to NW gated by PB, to hold NW in test mode, let NW fall to
  0.34 V in normal mode at ff, 70 C, 1.6 V, where the pair's junctions leak
  more than that pfet carries, and gave 1.6 mV kicks as NW jumped back. NW
  has 8 pF instead, and xck is 53 fF.

A 200 um2 pair (47/4.25) with 68 fF gave 0.125, 0.084 and 0.229 mV and was
dropped for its kick. The diode leaves NW about 0.45 V below VDD at 70 C and
1.6 V at ss and ff, where the pair's junctions leak most, and at the same level
in test mode, so the pair's source junction stays reverse-biased by 65 mV at
ss, 70 C, 1.6 V (scratch deck, TAIL at 1.090 V and NW at 1.155 V). The
schematic carries no well-to-substrate junction, so the drawn well's leakage
must be checked against this margin once the buffer is drawn, and the diode
widened if it leaks more.

- **The drift's spread counted threshold mismatch only.** The models that the
  benches load (the kit's combined continuous models) give each MOS device one
  mismatch term, a Gaussian delvto of sw_mm_vth0 / sqrt(W L), with 3.356 mV um
  for nfet_01v8 and 5.856 mV um for pfet_01v8. Their oxide term (deltox from
  sw_mm_tox_lv) is commented out. The kit's per-device mismatch corners, which
  the ngspice model library uses and the benches do not, carry toxe_slope,
  vth0_slope, voff_slope, nfactor_slope, lint_slope and wint_slope: for
  nfet_01v8 3.443e-3, 3.356e-3, 0.007, 0, 0 and 0, for pfet_01v8 4.443e-3,
  5.856e-3, 0, 0.1, 0 and 0 (with binned variants of the pfet's toxe, vth0,
  voff and nfactor slopes). No kit file carries a mobility term.

A current-factor mismatch e of one mirror or pair device moves the offset by
e times the pair's ID/gm, so it drifts by e times that quantity's change from
27 to 70 C. ``make atest-drift-beta`` measures this. It writes copies of the
buffer into build/ with the W of one device (xn3, xn4, xp1 or xp2) scaled by
1.005 and by 0.995 with L kept, runs the atest_drift bench on each through a
configuration written next to it, and gives the sensitivity by central
difference. It then runs 30 fixed-seed samples at each corner for the
threshold term, and ``volpin/beta.py`` prints the table. Figures below are
from that target with the buffer as a schematic and the core, trim array and
filter extracted. The rows of the designs that were not kept come from the
same target pointed at a scratch copy (``BETA_BUFFER``).

We budget the current factor with Pelgrom's area law, sigma(dbeta/beta) =
A / sqrt(W L) for one device. Since beta goes as 1/tox, the kit's toxe_slope
gives A = 0.344 %um for nfet_01v8 and 0.444 %um for pfet_01v8 from the oxide
alone. We take twice that, 0.689 %um and 0.889 %um (0.97 and 1.26 %um for
the difference of a pair), to cover the mobility term that the kit leaves out.
For the kept design this is 0.044% for each mirror device (240 um2) and
0.074% for each pair device (146 um2).

.. list-table:: Drift sensitivity of the kept design, uV per 0.1% of current factor
   :header-rows: 1

   * - Device
     - tt
     - ss
     - ff
   * - xn3 (mirror input)
     - -6.38
     - -6.25
     - -6.46
   * - xn4 (mirror output)
     - +6.41
     - +6.28
     - +6.49
   * - xp1 (OUT side)
     - +6.38
     - +6.25
     - +6.46
   * - xp2 (SENSE side)
     - -6.38
     - -6.26
     - -6.46

The four are equal in size, as the mechanism says, and shape changes them
while area does not. The designs tried, with the drift sigma from threshold
mismatch over 30 samples, the current-factor sigma as the root sum of squares
of sensitivity times sigma over the four devices, and the total, at tt, ss
and ff (uV):

.. list-table::
   :header-rows: 1

   * - Pair, mirror
     - Sensitivity
     - Threshold sigma
     - Current-factor sigma
     - Total
   * - 33/3, 20/8 (the previous design)
     - 6.2 to 6.4
     - 3.55, 4.51, 2.90
     - 9.36, 9.22, 9.44
     - 10.01, 10.26, 9.87
   * - 50/2, 20/8
     - 4.5 to 5.0
     - 14.81, 17.23, 12.84
     - 7.06, 6.72, 7.32
     - 16.40, 18.49, 14.78
   * - 70/1.4, 20/8
     - 2.4 to 2.9
     - 30.59, 32.73, 28.73
     - 3.97, 3.67, 4.24
     - 30.85, 32.94, 29.05
   * - 40/3.65, 20/8
     - 6.3 to 6.5
     - 3.38, 4.88, 2.49
     - 8.26, 8.10, 8.37
     - 8.93, 9.46, 8.73
   * - 40/3.65, 24.5/9.8 (kept)
     - 6.3 to 6.5
     - 3.02, 4.18, 2.37
     - 7.76, 7.61, 7.86
     - 8.33, 8.68, 8.21

A flatter ID/gm (a wider, shorter pair at the same area) trades the
current-factor term for a threshold term that grows much faster, so the pair
keeps W/L = 11 and the budget is met with area. The pair grew by half, which
the kick allowed once its charge was cancelled from PC, and the mirror by
half at its W/L of 2.5, which moves the D1 pole down and costs 2 to 3 deg of
phase margin. A larger mirror would take the margin below the 60 deg that the
plan holds. The threshold sigmas of the rows are from the same seeds on
different devices, so each row is its own set of dies. The kept design's
total is scored on another draw as well (``--seed 2``, which the target
runs too): the threshold sigma is 2.50, 3.44 and 2.04 uV there and the total
8.15, 8.35 and 8.12 uV.

The figures of the kept design (schematic buffer, core, trim array and filter
extracted; fixed seeds unless said):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - PSR at 100 Hz, normal mode (dB)
     - -91.8
     - -83.6
     - -87.8
     -
     -
   * - VREF kick, worst event (mV)
     - 0.098
     - 0.090
     - 0.132
     -
     -
   * - buffer phase margin (deg)
     - 62.5
     - 64.6
     - 60.1
     -
     -
   * - offset change, 27 to 70 C, nominal (uV)
     - -0.86
     - -2.43
     - +0.07
     - +0.58
     - -4.53
   * - the same, sigma of 30 samples (uV)
     - 3.02
     - 4.18
     - 2.37
     - 3.20
     - 2.86
   * - current-factor sigma (uV)
     - 7.76
     - 7.61
     - 7.86
     -
     -
   * - total sigma, fixed seeds (uV)
     - 8.33
     - 8.68
     - 8.21
     -
     -
   * - total sigma, held-out draw (uV)
     - 8.15
     - 8.35
     - 8.12
     -
     -
   * - worst \|ATEST - VREF\| over 32 codes (mV)
     - 0.082
     - 0.085
     - 0.079
     -
     -
   * - \|ATEST - VREF\| at the code-change wait (mV)
     - 0.081
     - 0.187
     - 0.078
     -
     -
   * - \|ATEST - VREF\| at the IBIAS wait (mV)
     - 0.097
     - 0.085
     - 0.018
     -
     -
   * - ripple, peak VREF deviation (mV)
     - 0.015
     - 0.013
     - 0.024
     -
     -

The drift rows are from ``make atest-drift`` and ``make atest-drift-beta``,
the others from ``signoff sim`` of the psr, toggle, stability, atest,
tester_sequence, function and ripple benches at the three corners. The worst
ATEST error over 30 samples at tt is 1.67 mV (atest bench, 2.01 mV before),
and the offset's sigma over the samples is 0.76 mV (0.93 mV before). One of
the 30 samples at ss changes by 10.5 uV between 27 and 70 C, the largest
single change at any corner. At the crossings (toggle bench on the crossings
configuration) the worst kick is 0.178 mV, at ff, 0 C, 2.0 V. Settling after
power-up at ss, 0 C is 22.38 ms (startup bench), and ATEST is within 0.5 mV of
its reading 24.0 ms after IBIAS at ss, 0 C (function bench), inside the 50 ms
wait. Core power with IBIAS open is 2.505 nW at tt (power bench), as before.
``make atest-mismatch`` gives a worst ATEST error of 1.67 mV at ss and ff and
1.68 mV at ss, 70 C, 1.6 V. Over the 100 ms record of ``make toggle-recovery``
at ss the largest excursion is 0.135 mV (entry with ATEST at VDD), back within
0.05 mV after 19.5 ms. The product cards, fitted on the previous buffer, still
match the macro within 0.034 mV and its offset change within 0.32 uV (model
bench). The buffer adds 8 pF of MIM on NW, 0.24 pF on PC and 53 fF for xck,
and its pair and mirror grew by half. The sample figures are on the fixed seeds,
which now draw the pair and mirror at their new sizes.

Card choice in two dimensions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tester now places a die among five cards (tt, ss, ff, sf and fs) by its
ATEST slope from 27 to 70 C and its level at 27 C, both at code 16, less the
mean mismatch shift, in units of the mismatch sigmas. The shift, the sigmas and
the refusal bound are fitted by ``make tester-fit`` on 30 samples a corner
(seeds 7101, 7202, 7303, 7404 and 7505 at tt, ss, ff, sf and fs). The figures
below are from those runs, with the core, trim array and filter extracted and
the buffer, gate and control logic as schematics.

- **The slope-only choice refused sf dies and picked fs dies high.** The fit
  draw was read with the earlier three-card choice, which does not change the
  readings. It refused 8 of 30 sf samples as outside the card set and picked
  every fs sample one or two codes above its own best (19 of them two). The
  card set now holds the sf and fs cards, and a die is placed in two
  dimensions.
- **The refusal bound could not come from the five corners alone.** With every
  card, the farthest die of the draw lies 2.75 sigmas outside the hull (ss),
  and five sigmas of the pooled scatter along its worst direction (1.19) give a
  bound of 8.7. Without the fs card, the fs samples lie 5.1 to 9.8 sigmas
  outside, so 5 of 30 would be refused and the case could not test the rule
  for dies outside the hull. The bound now clears the farthest die of both
  sets by the same margin, 15.8 sigmas. The refit on the merged buffer and
  card set (same seeds) gives 2.46, 2.36, 2.39 and 2.56 sigmas at ss, ff, sf
  and fs, 10.0 for fs without its card, and a bound of 16. An open ATEST (57 sigmas) and one tied
  to VDD (696) are still refused. An oven error moves a die along the long
  axis of the set and reads as another process, so it is refused only when
  gross: a hot reading above 141 C at ff or 175 C at ss, and never at tt or
  sf. The tighter bound would have caught 109 C at ff.
- **A nominal die is placed off its own card.** The mean shift is taken off
  every die, also off a nominal die that carries no mismatch. The nominal sf
  die takes 0.67 of the sf card and 0.33 of ff, and the nominal fs die 0.92 of
  fs and 0.08 of ff (tester bench at sf and fs, seed 9101, scratch run). Both
  are still picked at their best codes, 18 and 20, because the a + b/T term
  carries the rest, and so are the six samples of each corner on that seed.
  Nominal dies therefore test little of the choice, and mismatch samples are
  used instead.

Production trim scored out of sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tester reads every die at one supply, 1.8 V, whatever the corner, and
the die's own trim search, which gives its best code and the TC at each code,
runs at the corner's supply, where the chip works. The two readings lie about
ten minutes apart (the oven change from 27 to 70 C), so we now integrate the
reading noise from 1/600 s, 1.7 mHz, to 100 kHz through the 40 ms window mean.
Each reading draws its noise from a generator seeded with the sample's seed,
the CRC-32 of the corner's name and the temperature, so no two corners share
a draw. Figures below are from ``signoff sim`` of the tester bench with the
core, trim array and filter extracted and the buffer, switch and logic as
schematics.

.. list-table:: Reading noise, rms of the 40 ms mean from 1.7 mHz (uV)
   :header-rows: 1

   * - corner
     - nominal die, 27 C
     - nominal die, 70 C
     - 30 samples, 27 C
     - 30 samples, 70 C
   * - tt
     - 13.8
     - 13.3
     - 14.2
     - 13.7
   * - ss
     - 14.9
     - 13.7
     - 15.3
     - 14.1
   * - ff
     - 12.9
     - 12.9
     - 13.4
     - 13.4
   * - sf
     - 12.6
     - 13.1
     - 13.1
     - 13.5
   * - fs
     - 16.4
     - 14.0
     - 16.8
     - 14.4

These are from ``make tester-production`` (scoring draw, seeds 8101 to 8105,
the sample columns as rms over the samples). An earlier estimate from 0.1 Hz,
with the buffer before its pair was grown, gave 12.4 and 11.7 uV for the
nominal tt die.

The procedure's constants are fitted on one draw (``FIT_SEED_*`` in the
Makefile) and its figures scored on another, a seed of its own at each of
the five corners (``SCORE_SEED_TT`` to ``SCORE_SEED_FS``, 8101 to 8105). The
Makefile stops if two of these seeds are equal. CI trims signoff's fixed
seeds at fs (``signoff/volpin_skew.toml``), which is an in-sample regression
and no score.

- **A TC budget on every die cannot hold.** A pick one code off costs
  c (1 - 2u) for a die whose optimum lies u codes inside its best code, with
  c the TC step of 6 to 12 ppm/C a code, so reading noise alone puts a few
  dies in a hundred past 5 ppm/C. The TC at the pick is therefore budgeted as
  a yield. ``tc_excess_rate`` takes the same normal slope error as the
  exact-pick rate, the die's optimum uniform within its best code and a V of
  c ppm/C a code about it. At fs (17.5 and 15.3 uV of reading noise, the
  10 uV buffer budget, a step of 2.36 uV/K and c = 8.6 ppm/C) it gives 3.0%
  of the dies past 5 ppm/C. Of 30 such dies more than three lie past it with
  1.2% chance and more than two with 6.0%, so the CI row asks for 27 of 30.
  The production summary applies the same 2% rule to each corner's own
  budget rate.
- **The budget left out the card's spread over the dies.** Each die takes its
  own blend of cards, so the card's error in its slope varies from die to die.
  The tester bench now prints that error for every die, from the readings
  with the noise and the die's buffer drift taken out, and the summary splits
  it into a mean, which joins the card residue, and a spread, which enters
  the pick rates beside the buffer's. The buffer's own spread stays an input
  (``--current-factor-sigma``), since the kit's mismatch draw moves
  thresholds only.
- **A refused die crashed the bench.** The card choice raises for a die that
  lies too far outside the card set. The bench now prints ``refused = 1`` and
  the reason, still runs the die's own trim search, and prints no pick, so
  the rows on the pick fail for that die and the summary counts a refusal
  rather than a broken run.
- **The budget put more than 5% of the tt and fs dies past 5 ppm/C.** The
  first scoring run of ``make tester-production`` on the final procedure
  gave a budget rate of 5.1% at tt and 5.2% at fs, against 1 and 0 of 30
  dies measured past 5 ppm/C. Its largest term was the card residue, the
  mean error of the card's least-squares slope over 0 to 70 C on the dies:
  +15 uV over 43 K at tt and -20 uV at fs. Cause: the pick and the die's own
  best code both minimise the box-method TC, and on a bowed curve the tilt
  that does so is not the least-squares slope. Counted in that tilt (the
  slope whose removal leaves the least box height, ``box_tilt`` of
  ``volpin/measure.py``), the fs residue changes sign, and the tilt residues
  of both draws give budget rates of 2.4 to 4.4% at every corner. Fix: the
  bench prints the card's error in the box tilt
  (``card_tilt_error_uv_per_k``), and the budget's residue and placement
  sigma are taken from it. The slope step between codes is the same in both
  measures to 0.01 uV/K. The scoring draw showed the miss, so it is no longer
  blind to this change of the budget's measure, though no constant of the
  procedure comes from it. The rates of 2.4 to 4.4% are the scratch script's
  of the next paragraph; the summary's own are in the datasheet.

Two picks were tried on the same card choice. The plain pick takes the code
whose moved card curve has the least box TC at the measured slope. The
expected-TC pick takes the code whose TC, averaged by nine-point
Gauss-Hermite quadrature over a normal slope error of 0.52 uV/K (the reading
noise of both readings and 8.3 uV of buffer spread over 43 K), is least. The
two differ only where a code's TC rises unequally on its two sides, which
the bow of the VREF curve makes rare. The tester bench prints both
(``tc_excess_plain_ppm``, ``tc_excess_expected_ppm``). On the fitting draw
(``make tester-fit``, 150 samples on the merged buffer and card set) they chose
different codes on one tt die only, where the plain pick was the die's best
code and the expected-TC pick was not: 25 against 24 of 30 exact at tt, a mean
excess of 0.37 against 0.41 ppm/C, and the same figures elsewhere (2 of 150
dies past 5 ppm/C for both). The procedure keeps the plain pick.

A second attempt took each card's mean error off the pick. Each card's
residue was fitted on the fitting draw by least squares of the dies' errors
on their card shares, and the blend of residues by the die's shares was
added to its moved curve, in a bow (T - 27)(T - 70) that keeps both
readings, or as a straight tilt. We scored both on the saved runs of both
draws with a scratch script (not committed), which regenerated the card
tables at 1.8 V and repeated the pick from each die's noisy readings; it
reproduces the bench's picks but for one die. On the fitting draw, where the
residues came from, the correction made the picks worse: 117 (least-squares
residue, bow) and 116 (tilt residue, tilt) exact of 150 against 120 without
it, 3 dies against 2 past 5 ppm/C, and a mean excess of 0.55 and 0.54
against 0.47 ppm/C. On the scoring draw the least-squares residue gave 121
exact against 125 and moved 8 of the 10 fs misses to the low side, and the
tilt residue gave 130 exact with 3 past 5 ppm/C. Since the fitting draw
chooses, the procedure takes no residue correction. The misses come from
the reading noise and from each die's own error against its blend, which
no mean removes.

At every corner whose card is in the set, the bench trims the die a second
time with that card left out. It prints that pick against the die's best
code, and the error of the blended card's curvature gap at code 16 (the chord
slope from 27 to 70 C less that from 0 to 70 C, card less die) in uV/K.

Curvature branch
----------------

After the linear trim VREF bows by 198, 273 and 152 uV over 0 to 70 C at tt,
ss and ff once the best tilt is taken off (18.4, 25.2 and 14.0 ppm/C with
the slope trimmed continuously). The curvature mode adds a current I_c from
VX into VREF, which bypasses M2 while M1 keeps I_core, so VREF rises by about
n2 phi_t ln(1/(1 - x)) with x = I_c/I_core. ``curvature_target`` of
``volpin/sizing.py`` finds the x at 70 C that leaves the least bow for a
given shape of x(T). For an x that falls tenfold from 70 to 0 C it asks for
2.10, 2.85 and 1.62% at tt, ss and ff, so x must spread less over process
than I_core does.

We sized the branch on a scratch bench outside the project, which runs the
same circuit as the curvature bench (``benches/curvature.py``): the core, trim
array and filter as extracted, the branch between VX and VREF through a 0 V
meter, the trim code driven straight onto EN, both modes at all 32 codes over
0 to 70 C in 5 C steps, under the sign-off's ngspice settings. A first run
without those settings (ngbehavior=hsa) put VREF 3.8 mV high at ff, and every
figure here is from runs with them. Three families were tried, one at a
time:

- **NMOS leakers from VX to VREF cannot correct ss.** No off-state nfet gives
  more x at ss than at ff. An nfet_01v8_lvt at VGS = 0 has the steepest rise
  but gives 0.2 to 0.8 times its ff share at ss, and a diode-connected
  nfet_01v8 in deep subthreshold tracks process but rises only 3 times over
  temperature. The best mix of the two (lvt 76/0.2 and nfet 151/0.15, with a
  switch at each end) left a residual cap of 2.67, 6.17 and 0.81 ppm/C at tt,
  ss and ff, and put the ss best code at 0.
- **PMOS leakers with their well at VX work with little margin.** The
  channel current of a short pfet spreads the wrong way over process (its ss
  share is 0.2 to 0.55 of its tt share, where the bow asks for 1.5). An hvt
  device at VGS = 0 carries only the leakage of its drain junction into the
  well, whose x goes as 1/I_core and falls 170 to 190 times from 70 to 0 C.
  A drain comb of 1452 um edge with seven pfet_01v8 channels at L = 0.18
  gave 3.78, 3.66 and 3.57 ppm/C, with the short channels on a model bin
  edge.
- **A junction comb with a native leaker works with margin.** The p+ drain
  comb of a pfet in a well switched to VX supplies the steep hot-end term,
  and a native copy of M3A with its gate on VSS, from the well to VREF, adds
  a share of about 4.5% at 70 C that tracks I_core at every corner and rises
  only 2.4 times over temperature. With 1184 um of comb edge it gave 1.33,
  1.37 and 1.22 ppm/C at tt, ss and ff and best codes of 11, 5 and 19.

The third form is ``spice/volpin_curv.spice``. Its mean slope moves every
best code down by 6 to 8 codes, so the mode must be recentred. Two ways were
tried. We first took 6 base units out of a copy of the extracted core by tying
them off as dummies, which put the best comb near 26 fingers. That was wrong:
a dummy also drops its junctions on VREF and VX, and VREF came out 31 uV
higher at 70 C than with the same units present and switched off. A group of
6 units behind a drain switch gated by CURV_N, as the trim groups are built,
behaves as the core with all 18 base units at a code 6 lower. With that group
the 26-finger comb leaves 1.96, 2.43 and 1.58 ppm/C at tt, ss and ff, and the
29-finger comb (1184 um) the figures below. The rows with the base units as
built come from the first ``make curvature-branch`` (the branch without the
fingers, on the core, trim array and filter under ``signoff sim``), and the
rows with the switched group from the scratch bench (switch 0.42/1, off with
CURV high).


.. list-table:: Curvature branch, comb of 29 fingers, CURV high
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - residual cap, base units as built (ppm/C)
     - 1.33
     - 1.37
     - 1.22
     - 4
   * - best code and its TC, base units as built (ppm/C)
     - 11, 7.68
     - 5, 5.35
     - 19, 5.77
     - 15
   * - residual cap, 6 base units switched out (ppm/C)
     - 1.36
     - 1.34
     - 1.23
     - 4
   * - best code and its TC, 6 base units switched out (ppm/C)
     - 17, 7.69
     - 11, 5.36
     - 25, 5.78
     - 15
   * - x at 0, 27 and 70 C (%)
     - 2.15, 3.14, 5.89
     - 2.33, 3.39, 6.80
     - 1.99, 2.92, 5.27
     -
   * - x at 70 C that ``curvature_target`` asks for with this shape (%)
     - 5.79
     - 6.55
     - 5.23
     -
   * - branch current with CURV low, share of its on value at 70 C (%)
     - 0.02
     - 0.03
     - 0.01
     - 3 (at ff)
   * - added supply power at 27 C (nW)
     - 0.0004
     - 0.0002
     - 0.0011
     - 0.3 (at tt)

The other way leaves the drawn core alone: six extra M1 fingers (1/0.22, as
in the core) whose common source is switched to VSS by CURV raise S1 in the
curvature mode. Those fingers sit outside the core's M1 row and its
centroid, so their mismatch moves the curvature mode's best code. On the same
30 mismatch samples at tt (seeds 92000001 to 92000030) both forms put every
best code of the curvature mode at 12 to 16, but the code's move from the
normal mode spreads with a sigma of 0.70 codes with the M1 fingers against
0.40 with the M2 group, while the residual cap spreads alike (2.04 to
4.74 ppm/C with the fingers, 3 samples past 4 ppm/C).

We chose the fingers, inside ``volpin_curv``. The core and its centroid stay
as drawn and signed off, the nominal TC at the best code is lower (2.4 to
5.3 ppm/C against 5.4 to 7.7), and the tester sees the fingers' own mismatch
in the step between its readings in the two modes, so their wider code
spread is trimmed out on every die. They cost 0.079 nW at tt. ``make
curvature-branch`` with the fingers in the cell gives:

.. list-table:: Curvature branch with the six switched M1 fingers (make curvature-branch, schematic branch, core, trim array and filter extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Budget
   * - best code, CURV high
     - 18
     - 10
     - 28
     - 2 to 29
   * - TC at the best code, CURV high (ppm/C)
     - 2.40
     - 4.94
     - 5.25
     - 15
   * - residual cap, CURV high (ppm/C)
     - 1.40
     - 1.31
     - 1.37
     - 4
   * - TC at the best code, CURV low (ppm/C)
     - 20.73
     - 27.87
     - 14.34
     - 150
   * - x at 70 C against its target (%)
     - 5.59, 5.85
     - 6.55, 6.59
     - 4.99, 5.35
     -
   * - branch current with CURV low, share at 70 C (%)
     - 0.016
     - 0.026
     - 0.009
     - 3
   * - added supply power at 27 C (nW)
     - 0.079
     - 0.038
     - 0.162
     - 0.3 (at tt)

The bench fits the fingers' PTAT step beside n2, which comes out at 0.92 to
0.95, so the targets use the n2 that gives the run's own shift. The branch is
fed from VX alone, and with CURV low its well sits at VREF. Left in place but
off, the branch moves the normal mode's best-code TC from 19.7 to 20.7 ppm/C
at tt and by under 0.6 ppm/C at ss and ff. The cause is not yet traced.

On 30 mismatch samples at tt (scratch bench, seeds 92000001 to 92000030, the
switched group in place), the curvature mode puts every best code at 12 to
16 with a TC there of 3.0 to 9.2 ppm/C, against 13 to 17 and 20.6 to
28.4 ppm/C in the normal mode. The residual cap spreads from 1.89 to
4.61 ppm/C (mean 3.12), and 5 of the 30 samples lie past 4 ppm/C, since the
M1 fingers' mismatch changes the bow that the branch meets. The budget of
4 ppm/C is set on the nominal die, and these samples are scored against it
nowhere else yet.

Two risks stay with this form. The kit gives junction leakage no process
corner and no mismatch, so the bench shows no spread of the comb's share,
and with 21% less edge the ss cap rises to 4.17 ppm/C and with 21% more to
4.29 ppm/C, past the budget. The slope of the comb's leakage also depends
on how it is modelled: as the pfet's drain it rises 4,700 times from 0 to
70 C, and as the kit's p+/n-well diode with the same edge it rises 6 times
more steeply and leaves 22 ppm/C. The comb is therefore drawn as that pfet's
drain, and its leakage should be measured on silicon. The native's 41 um2 of
gate keeps its share within about 4% (sigma).

Mode edges
----------

- **Turning the branch on kicked VREF 2.4 mV the wrong way.** With CURV
  rising, the well steps from VREF to VX, and the comb's junction capacitance
  (about 0.36 pF between the well and VREF) lifts VREF by 2.4, 2.8 and
  1.7 mV at tt, ss and ff before the loop takes it 3.4 to 3.8 mV down to the
  curvature mode's value (mode toggle bench, schematic branch). Three fixes
  were tried on scratch copies of the branch:

  * A capacitor from VREF to CURV_N, which falls at that edge. 10 fF left
    0.21 and 0.96 mV at tt and ss and put 0.47 mV past the new value on the
    falling edge at ff, since the charge scales with VDD and not with
    VX - VREF. It would also couple VDD into VREF in the normal mode.
  * A capacitor whose free plate moves from VX to VREF at the edge. It did
    not help, because shorting a capacitor's plates moves no charge into
    VREF, and the falling edge at ff got 0.33 mV worse.
  * A capacitor whose free plate moves from VREF to VSS at the edge and is
    shorted to VREF again when the branch turns off. This was kept. A MIM
    unit of 10 x 10 um (about 0.2 pF) leaves at most 19 uV past either value
    at the three corners. Over-cancelling only moves VREF further toward its
    new value, so the unit is sized for the slow corner with margin.

- **Left off, the branch couples the supply into VREF.** In the normal mode
  CURV_N sits at VDD and holds XC on, and the channel of XC (0.42/0.5) lies
  between that gate and the well, which XC ties to VREF. PSR at 100 Hz in the
  normal mode fell from -83.6 to -69.4 dB at ss, rising at 20 dB a decade
  from 1 Hz, and the ripple deviation at ff rose from 0.024 to 0.070 mV (psr
  bench of ``make plots`` and ripple bench, drawn branch). Both stay far inside
  their limits (-35 dB and 1 mV), so the switches keep their length, which
  holds their off current low. A shorter XC would cut the coupling.
- **VREF takes up to 20 ms to settle within 2 uV after CURV_EN rises.** On
  the mode toggle bench run at 27 and 70 C, VREF stays within 0.5 mV of its
  new value 0.04 to 0.84 ms after either edge, within 10 uV after 0.6 to
  13.9 ms and within 2 uV after 1.0 to 20.2 ms on the rising edge (ss at
  27 C the slowest). The tester therefore waits 30 ms at 27 C and 10 ms at
  70 C after raising CURV_EN before its reading window.

Layout and extraction
---------------------

The core, trim array and filter are drawn by ``layout/volpin_layout.py``
(``make gds``); the figures here are from their extracted netlists, with the
buffer, gate and control logic still as schematics.

- **The core's guard ring necked at its corners.** Four li strips that met
  end to end left a corner narrower than the li width rule (li.1). The strips
  now overlap by their full width at each corner.
- **Contacts at the plan's pitch broke their own spacing.** The trim array's
  mcon rows were drawn at a 0.34 um pitch, which leaves less than the mcon
  spacing between 0.17 um cuts; the array uses its own 0.36 um pitch.
- **The trim array's VSS pin lacked its met1 enclosure.** The label sat on a
  met1 piece that did not enclose the mcon under it by the rule's margin; the
  piece was widened.
- **The trim switches' NSDM stopped short of the last switch.** The box was
  drawn from the trunks' edges and left the last switch's diffusion 0.015 um
  inside it, against the 0.125 um of nsd.5a, a rule that the kit's KLayout
  deck does not hold, so the sign-off's drc did not report it. The box is now
  drawn from the switches' own diffusion span, 0.2 um beyond it on every side.
- **A trim bench lost its first reading.** Each ``op`` in ngspice opens a new
  plot, so a vector made with ``let`` before it is gone afterwards. Readings are
  echoed at once, or carried by the name of the plot that made them.
- **The trim bench's VX was a guess.** It first held VX at 0.5 V, while the
  core sits at 0.295 V at tt (dc bench); the group ratio bench now uses the
  core's own VX, VREF of 0.153 V and the matching drain currents.
- **Extracted device list against the schematic (R17).** ``signoff extract``
  of the core gives 34 nfet_01v8 of W = 1, L = 0.22 (32 M1 fingers and two
  dummies, each its own device with AD = 0.29), 20 lvt units of W = 7, L = 3
  (18 base units and two dummies) and 10 natives; the trim array gives 39 lvt
  units (31 and 8 dummies) and 5 switches. Nothing is merged, so every M1
  finger and M2 unit keeps its own mismatch draw, 18 + 31 = 49 active M2
  units against the plan's 53 (the base went from 22 to 18 units). The upper
  native is drawn as nine fingers of W = 10.3, which the extraction lists as
  nine devices, each with its own mismatch draw, where the schematic has one
  device of nf = 9; the difference is within the native pair's matching, which
  sets no row.
- **Coupling from VDD onto VREF (R16).** Inside the drawn cells the extracted
  netlists carry 0 fF from VDD to VREF, 0.024 fF from VDD to VX and 9.5 fF
  from VDD to the native stack's middle node, which the native pair's own
  gain divides. With the top level's estimates (0.5 fF of VREF wire beside
  VDD, 0.3 fF from EN4) the total is about 0.8 fF against the plan's 40 fF. No
  VDD metal is drawn over the filter, VREF or VX; the filter has a met5 VSS
  sheet over its top plate.
- **The branch's comb was counted twice.** When a device's source and drain
  share a net, the extraction measures one side and gives the other every
  p+ area of the net. With the comb above XJ's gate it gave ad = 245.76 and
  as = 245.88 um2, and the extracted branch current at ff came out 956 pA
  against 882 pA on the schematic. The comb now lies below the gate, so the
  measured side is the small one, and the extraction gives the comb
  245.88 um2 and 1186 um against the schematic's 243.6 um2 and 1184 um. At a
  rotation of 180 or 270 degrees or mirrored top to bottom the comb is counted
  twice again (all eight orientations extracted), so the cell is placed as
  drawn or mirrored left to right.
- **Extracted branch against the schematic.** ``signoff run
  signoff/volpin_curv.toml`` extracts the four switches, XSM, XDA, XDB and
  the six M1 fingers with the schematic's sizes and diffusion, the native as
  10.3/4 with ad = 2.987 um2, the MIM as 10 x 10 um with its top plate on
  DUMP, and two row dummies with every terminal on VSS, which LVS drops. LVS
  also drops XJ as a shorted device, since its drain, gate and source are all
  on VREF, so its size above was read from the extracted netlist.
- **The branch well's taps met only through the well.** Two n-tap strips,
  each wired to its own devices, left the devices on WELL joined only through
  the well, which LVS refused. They are one U-shaped ring with continuous li.
- **The well's junction to the substrate has no extracted device.** The
  schematic first carried the kit's n-well to p-well card for it, which LVS
  could never match. On the schematic it carried 0.07% of the branch current
  at ff, 70 C, and it was taken out of the schematic.
- **The cancellation capacitor's extraction counts its plates twice.** The
  extraction adds the met4 to met3 overlap where capm lies between them, about
  8.4 of the 9.5 fF of wiring from DUMP to VREF, so extracted runs overstate
  XK by about 4%, and the filter's VREF by about 263 fF. With the drawn
  branch, the kick on the rising mode edge at tt grows from 0.001 to 0.037 mV
  (mode toggle bench, a scratch configuration with the branch extracted).
- **The trim groups' ratio is exact only on the nominal device.** The
  group ratio bench holds every group to 1% of its ideal weight (worst
  0.061% at ff, extracted). Under 30 mismatch samples the error is 2.7 to
  13.3% per group, from the single units' VT spread, which the trim search
  absorbs by picking another code; it is recorded, not a row.

Whole macro
-----------

The top cell ``volpin`` places every block as drawn and is extracted as one by
``signoff run signoff/volpin_top.toml``. The core and trim array sit in one row
at the bottom, the trim array one M2 pitch past the core's last slot. The
branch sits over the core's west end with the filter above it, and the buffer
fills the east half over the core and trim array. The logic lies under the
trim array, next to the EN pins, and the gate sits at the east edge beside
ATEST. The buffer, logic and gate are mirrored left to right, so that VREF
reaches the buffer's VIN from the filter's side, the mode lines meet the
logic's west end, and ATEST is the macro's east edge. The branch keeps its
drawn orientation (see above).

- **Buffer, gate and logic drawn.** The buffer's pair and mirror are split
  into two fingers each (20/3.65 and 12.25/9.8) in ABBA order with dummies,
  listed so in the schematic, and the extraction gives every finger its own
  device with the schematic's diffusion (54 devices and 4 dummies, nothing
  merged). The schematic's xch of 11 x 11 um left no room in the outline and
  became 22 x 5.5 um, 0.8% more capacitance from the kit's perimeter term.
  The logic is the hand netlist's 18 kit cells in one row with three taps,
  which LVS ties to the netlist that the logic bench proves equivalent to the
  flow's (76 devices, all matched); the kit's cell netlists carry no junction
  areas, which the extraction adds.
- **The pair's well leaks less than its diode feeds.** With the drawn well's
  junction to the substrate added to the extracted buffer (709 um2, 108 um,
  the kit's n-well diode, scratch deck), TAIL stays 64.7 mV under NW at ss,
  70 C, 1.6 V with 1 uA into IBIAS, against 67.4 mV without the junction,
  which carries 0.87 pA. At ff, 70 C, 1.6 V the margin is 93.3 mV. xpw was
  not widened.
- **The gate's row.** The plan's phase-margin rule gives the switch no upper
  bound: with a resistor for the switch the margin rises with the resistance
  (60.0 deg at 300 ohm, 64.5 deg at 31 kohm at ff, ``make switch-margin``). The
  row holds the on-resistance under half of the 62 kohm whose pole with the
  tester's 10 pF sits at the loop's unity-gain frequency at ff.
- **ON and ON_N drift apart once drawn.** In a scratch deck with 3 fF on each
  line, the skew of the 50% points at ss is 59 and 65 ps on the schematic and
  89 and 99 ps extracted, about 10 ps from the junction areas and the rest
  from wiring inside the kit cells. The toggle kick holds (0.115 mV at ff).
- **The macro's VDD riser sat 0.4 um from the buffer's bottom plate.** The
  kit wants 1.2 um from a MIM's bottom plate to other met3 (capm.2b) and Magic
  1.34 um from capm to any other met3 (capm.11). The risers moved 1 um east,
  the filter 1 um west, and VREF now comes down to met2 under the filter's
  corner and runs up the buffer's edge to VIN, since the buffer keeps met3
  1.3 um inside its edge.
- **VREF shorted to VSS.** The met4 that takes VREF from the branch's edge
  reached 0.5 um into the branch, where the branch's met5 shield comes down
  to met4 on VSS. The met4 now stays 0.3 um off the branch.
- **The core and trim array's VREF was left alone.** LVS found the 32 M1
  fingers and 49 M2 units on a net of their own, since only the branch,
  filter and buffer met on met4. A met4 finger drops from that met4 onto the
  core's VREF bus.
- **CURV and CURV_N crossed at the logic.** Along the bottom CURV runs under
  CURV_N, while its pin on the logic lies east of CURV_N's, so the two met2
  routes crossed where they turned up. CURV climbs that leg in met1.
- **The mode lines first ran under the bottom trunks,** where the VDD
  lead's via2 stack hit them. The trunks are now VSS outermost and VDD inside,
  and the mode lines run under the core's native pair.
- **The LEF left met5 open over SENSE.** Magic writes obstructions only on the
  layers that the macro draws, so a route on met5 could have crossed the
  buffer's SENSE and NW plates. The buffer now carries a met5 sheet on VSS
  over its whole outline, tied to its bottom plate under row 0, and the top
  level one over the rest of the macro, joined to the filter's and the
  branch's. Inside the buffer the sheet adds 259 fF to SENSE, 289 fF to NW and
  184 fF to D2, which its extraction carries. Over the other blocks it adds up
  to 5.2 fF to the core's NL, 4.7 fF to the trim array's D4 and 2.7 fF to the
  branch's WELL, which only the top's extraction carries, since the macro's
  benches see the blocks' own extractions and the wire loads between them.
- **Wire loads against the extraction.** ``make top-wires`` extracts the top
  and the blocks and prints, for each pair of the top level's nets, the
  capacitance of the whole less the blocks' own. Before the met5 sheet the
  estimates of the schematic compared as follows (fF, estimate against
  routing): VREF to VSS 6 against 16.9, VREF to VDD 0.5 against 0.01, BUFOUT 3
  against 2.45, ATEST 15 against 0.01, EN0 to EN3 4 against 0.87 to 1.02,
  EN4 4 against 2.43, EN4 to VREF 0.3 against 0.55, ON and ON_N 3 against
  3.92 and 2.39, CURV and CURV_N 3 against 13.2 and 10.7. Several couplings
  had no estimate: CURV to CURV_N 12.7, ON to ON_N 6.0, neighbouring EN lines
  3.7 to 5.0, VREF to VX 2.9 and VX to VSS 4.3. The estimates are replaced by
  the extraction's figures with the sheet in place (VREF to VSS 54, VX to VSS
  22), every pair of 0.3 fF and more and those onto VREF and VX from 0.1 fF.
- **Coupling budgets on the extracted whole.** The coupling bench of the top
  configuration reads the macro's extracted netlist: 0.010 fF from VDD onto
  VREF and 0.878 fF from the logic lines (0.55 fF from EN4), 0.89 fF in all
  against 40 fF; the extraction gives no capacitor from VDD, ON or ON_N onto
  SENSE (budget 2 fF each).
- **Layout slips met while drawing the blocks.** The logic's contacts were
  first placed at the cells' own heights without the row's offset, which left
  test_p in two pieces (LVS). In the buffer, a cut-out of the VSS plate for
  xck left a corner of it too close to xch (capm.2b), the met4 of SENSE
  stopped at a row gap and split SENSE (LVS), the VDD bus stopped short of
  xpw's source (LVS), and a new constant of the buffer's section took the name
  of one of the branch's, which moved XDB silently until the branch's
  extraction shorted its ports to the substrate; it was renamed and the other
  cells were compared shape by shape with their former GDS.
- **The planted buffer fault had to be drawn.** Once the buffer is drawn the
  macro no longer simulates its schematic, so a schematic-only patch changed
  nothing, and a layout-only patch fails LVS before any row runs. The patch
  now draws xn4's fingers at a tenth of their width and types the schematic
  to match, and the atest row catches it (144.5 mV at ss on a scratch copy).
- **The drift sensitivity run simulates the schematic buffer.** ``make
  atest-drift-beta`` patches the buffer's netlist, so its copies of the
  configuration drop the buffer's layout entry, and a device is now the group
  of its fingers.
- **The gate's bench read a parameter before it was set.** ``alterparam`` of a
  level written with {vdd} lands ahead of the corner's .param vdd, and the
  deck stopped at every corner; a 0/1 selector picks the level instead.
- **make crossings had run the curvature mode alone.** Its configuration
  leaves out the locked limits, so once the curvature rows joined, the only
  rows left were at curv = 1 and every crossing ran that mode alone. It now
  runs both modes with ``--at curv=0,1``, and the stability bench, which has
  no mode, apart. The curvature rows then miss on the normal mode's runs, as
  in ``make trim-mismatch``, so the figures are read from the runs.
- **The mode kick grew at ss.** With the logic drawn and the mode lines'
  routing from the extraction (13 fF between CURV and CURV_N and 14 to 15 fF
  each to VSS), the kick at the falling CURV_EN edge at ss is 0.086 mV against
  0.003 mV with the schematic logic and estimated wires, while tt and ff stay
  under 0.002 mV (mode_toggle bench). The cancellation depends on the timing
  of CURV against CURV_N; the row's limit is 0.5 mV, and it is recorded, not
  changed.
- **New mismatch draws.** The buffer's fingers and the extracted order of
  every block give each fixed-seed sample new draws: the worst ATEST error
  over 30 samples at tt is 1.88 mV (sample 14) against 1.29 mV before, and the
  drift's sigma 3.2 against 2.2 uV, both within their limits.
- **Production trim on the drawn macro.** ``make tester-production`` with
  every block extracted picks 117 of 150 samples exactly and all within one
  code, as before, and puts 3 of 150 more than 5 ppm/C above their own best.
  The budget's share at tt rose from 5.1 to 5.4%, since the spread of the
  blended card's error over the tt dies is now 19.1 uV; the cards and the
  placement were not fitted again, so this is a measurement on the new draws
  and not an attempt at the tt row of ``signoff/pending``.
- **Magic counts the MIM plates twice in every block.** It adds the met4 to
  met3 overlap over capm to the MIM device, 84 aF/um2: 287 of SENSE's 325 fF
  of wiring inside the buffer, and likewise on NW, D2 and the filter's VREF.
  Every row holds with it, and it is not a row.

Tester
------

- **The noise analysis after the code steps stored nothing.** The
  tester_sequence deck runs its transient with a ``save`` list of ATEST and
  VREF, which stays in force, so the ``noise`` analysis that follows kept no
  vector and ngspice reported no data for it. It also refused the supply as
  its input source, which had no AC value. The deck now clears the list with
  ``delete all`` before ``noise``, and the supply source has ``AC 1``.
- **Mismatch samples take part of the wrong corner's card.** The samples of
  every corner read 6.3 to 6.6 uV/K more mid-code slope than their nominal
  die, while their buffer offset change keeps the nominal mean within 2 uV
  (``make tester-production``). Placed by its slope among cards fitted on
  nominal dies, a tt sample takes 13 to 70% of the ss card and an ff sample
  13 to 62% of the tt card, which leaves a card residue of +29.7 and +25.1 uV
  in the offset change at tt and ff. We tried placing each die by its slope
  less the shift. The residue on the samples went, but the nominal tt die
  moved 40% towards the ff card, 24 uV of residue, and was picked at code 19
  against its best 18, 5.43 ppm/C above its best TC, past its own row's
  5 ppm/C (tester bench at the three corners, scratch run). The procedure
  keeps the die's own slope, and the shift only widens the bound at which a
  die is refused. The residue shrinks with the difference in offset change
  between the corners, which the buffer sets.
- **A straight line through 27 and 70 C picked ss dies a code high.** With
  the two-stage buffer and the product card set, ``make tester-production``
  picked 25 of 30 ss samples exactly and the other five one code high, two of
  them 6.9 and 5.6 ppm/C above their own best TC. The residue and the buffer
  spread there are under 5 uV, so the error was in the shape that the
  procedure gave the die's difference from the card. That difference comes
  mostly from the M1 fingers' mismatch, and a sum of weak-inversion currents is
  stronger than its mean device by sigma^2/(2 n phi_t), which goes as 1/T. A
  line through the readings overstates it below 27 C. Replayed on the same
  readings and card tables with the noise-free trim searches of those samples,
  the line gave 28, 25 and 28 exact picks at tt, ss and ff, and a + b/T
  (T in kelvin) through the same two points gave 29, 29 and 28 (scratch
  replay). The procedure now takes the error as a + b/T.

- **The tt budget passed 5% when the branch joined the macro.** With the
  cards fitted again on block runs that hold the branch, and the placement
  fitted again on its own draw (``make tester-fit``), ``make
  tester-production`` picks 117 of 150 samples exactly against 125 before,
  all within one code, 3 past 5 ppm/C as before. At tt the spread of the
  blended card's error in the box tilt grew from 14.3 to 18.3 uV, and the
  budget's share past 5 ppm/C went from 4.4 to 5.1%, past the procedure's aim
  of 5%, while 1 of 30 tt samples lies past it. The branch's devices change
  every sample's mismatch draw, so part of the change is the draw's. First
  attempt: the cards and the placement refitted on this version. The row
  stays open in ``signoff/pending``.

- **A mode row on the tester_sequence deck could not run.** The deck places
  the macro itself and tied CURV_EN low through a resistor, so a row with
  at = {curv = [0, 1]} on it made the sign-off stop with an error, since the
  deck never used the parameter. The deck now drives CURV_EN from ``curv``
  as the other benches do.
- **The curvature bench's n2 came out negative.** With the six fingers
  inside the branch cell, VREF falls when the mode turns on, and a single
  n2 fitted to the shift at 70 C went negative. The bench now fits n2 and the
  fingers' PTAT step together over the sweep (0.92 to 0.95).
- **The curvature bench included the branch schematic behind the extracted
  cell.** ngspice warned of the redefinition and kept the extracted cell, so
  the figures were the extracted branch's; the include was dropped.

In the curvature mode a die's best code depends on its own branch strength,
which two readings in that mode cannot tell from its slope: they see the
branch's chord from 27 to 70 C, while the best code follows its mean slope
over 0 to 70 C. The tester therefore reads ATEST at both temperatures with
CURV_EN low and then high. The low readings choose and blend the cards as in
the normal mode. Each card is tabled three ways (normal, the switched fingers
alone, the whole mode), which splits its mode step at code 16 into the
fingers' step, close to PTAT, and the branch's term, which rises steeply.
The die's two steps between its low and high readings fix one scale for each
part, and the scaled step is added to the blended normal tables before the
high readings pick the code as in the normal mode. A single scale on the
whole step was not used, because the fingers' step and the branch's term
largely cancel in the chord (the tt card's whole step rises 5.5 uV/K from 27
to 70 C at code 16 and 1.8 V, its branch term alone 21.0 uV/K), and a die's
finger mismatch would then be read as branch strength. A die whose finger step or branch term comes out below a
quarter or above four times the card's is refused.

On the scoring draw (``make tester-production CURV=1``) the procedure puts
every sample's TC at the pick at 24.3 ppm/C or less at the five corners,
inside the plan's 25 ppm/C, and picks 110 of 150 exactly and 147 within one
code. Its finger and branch scales come out at 0.59 to 1.39 at tt and move
together on most dies. The kit draws no mismatch on the comb's leakage, so
both appear to follow the die's own core, which the split does not separate. The card's error in the box
tilt spreads by 24 to 36 uV against 4 to 18 uV in the normal mode, and one
code costs more in this mode, so 15 of 150 samples lie more than 5 ppm/C above
their own best (8 at ff).

Control logic
-------------

- **Idle current read five times high from a short transient.** A 5 us window
  gave 3.9 pA at tt where a settled one gives 0.75 pA, because the middle nodes
  of the stacked pull-downs charge through pA leakage with millisecond time
  constants. Leakage is now averaged over a 40 ms transient and checked against
  an earlier window.
- **A comment after an instance became extra nodes.** A `*` after the nodes of
  an instance line is not a comment in ngspice. Device reasons sit on their own
  comment lines above the instance, or after a `;`.
- **The first testbench called every output unknown.** Icarus 13 takes
  ``$isunknown`` as true inside an ``if``, although it prints 0 for the same
  known vector, so all 66 checks of the RTL failed. The testbench now tests the
  reduction XOR of the outputs against x, which is x for any x or z bit, and a
  copy of the RTL with ON_N left floating fails every check (scratch run).
- **The flow bench first counted -298 logic cells.** It subtracted the fill
  cells from the flow's standard-cell count, which holds the 30 well taps but
  no fill. Only the taps are subtracted now, which leaves 4 cells of 33.8 um2
  (flow bench).

Verilog-A model
---------------

The model is fitted at each corner from block runs and judged against the
whole macro with core, trim array and filter extracted (model bench).

- **The sizing script counted the layout's dummies.** On the extracted
  netlists it found 20 base units and 34 M1 fingers, since the dummies come
  back as devices with every terminal on VSS. The model, which takes S2 as the
  base units plus the code, then bowed against the code by up to 0.17 mV at
  tt. The script now skips a device whose drain, gate and source share one
  net. The model's worst error fell to 0.064 mV, and the sizing bench's
  ratio error at tt moved from -10.8% to -11.8%.
- **The sizing script stopped at the slow corner.** At ss, 0 C the lvt
  sweep's current repeats once near 0.6 fA, far under abstol, and the script
  asked for a strictly rising current over the whole sweep. It now uses the
  part of the sweep above the last repeat.
- **A fixed B left a slope error that grew with the code.** VREF rises with
  ln(S2) by phi_t/B', and the block runs give 0.933 of phi_t at 0 C and 0.938
  at 70 C. With B constant the model's 0 to 70 C slope was off by up to
  1.2 uV/K, a quarter of a trim step. B now has a first-order temperature
  term, fitted with the rest, which leaves 0.15 to 0.31 uV/K and a worst
  VREF error of 0.021 to 0.034 mV at the three corners.
- **The model's PSR first ran at 27 C.** The model's own decks include no
  corner header, so the .ac run took the default temperature and missed the
  transistors' PSR by -10.5 dB at ss and +13.8 dB at ff. The deck now sets
  the corner temperature. The model then lies within 0.08 dB of the macro at
  100 Hz, where the buffer's input network (its pair's well on VDD, through
  SENSE and the pseudo-resistor) sets the PSR. The core, trim array and
  filter alone, with EN held by its own source, give -134 dB at tt (scratch
  run).
- **A share that rose exponentially missed the branch by 9%.** The native
  leaker's source sits on VREF, so its current falls as exp(-VREF/phi_t) and
  its share moves with the code, 9.5% at code 0 against 4.5% at code 31 (tt,
  70 C). Each leaker now has an Arrhenius law, the native's with that factor,
  and the branch current and VREF are solved together in four substitution
  passes (under 0.2 uV left). Fitted on the branch's own current in the
  block runs, the laws hold within 1.4% at every fit point of the five
  corners.
- **The fingers' W/L alone left the curvature mode 30 to 90 uV low.** The
  six fingers pull VX down, and I_core rises by 3.1%. The step of I_core is
  fitted from the block runs (``i_core_curv``), while the fingers' W/L is read
  from the branch's netlist.
- **The normal mode's fit without the branch.** With the branch in the
  macro and off, a fit on block runs without it left 0.038 mV at tt and a PSR
  error of -21 dB at ss. The block runs now hold the branch, switched off in
  the normal mode, which gives 0.025 mV and -3.1 dB.
- **A linear start gave the comb a negative current at sf,** where the
  native carries most of the branch. The fit starts from non-negative least
  squares with a floor. The comb's activation energy then comes out at 0.54
  to 0.98 eV over the corners, against about 0.97 eV for the comb alone,
  because the fit trades the comb against the native where the native
  dominates.
- **The S1 term misses the fingers' step by about 1% at 0 C.** This leaves
  the curvature mode's level error of 28 to 45 uV (scratch runs at tt and fs
  with both leakers taken out). It is within the model_match limit and is
  not fixed.
