Volpin datasheet
================

Volpin is a nanowatt voltage reference hard macro in SKY130. It gives a VREF of
about 153 mV at mid code from 2.5 nW, trimmed by a 5-bit code to 14 to 28 ppm/C
over 0 to 70 C, or to 2.4 to 5.3 ppm/C in its curvature-compensation mode, and
is read and trimmed by the production tester through ATEST.

Every figure here is from ngspice runs of the whole macro in which every
block (reference core, trim array, filter, curvature branch, test buffer,
switch and control logic) is its extracted netlist, drawn by
``layout/volpin_layout.py`` with capacitance extracted by ``signoff``, and the
blocks are joined by the wire loads that the macro's own extraction gives. The
section Drawn blocks adds the rows held on the macro extracted as one. A row
that says otherwise names its source. Only the model section and the tester's
pick use the Verilog-A model, and each says so. Each row names its run, on the
sources of this version: ``signoff sim`` of the named bench at the three
corners tt_27C_1v80 (tt, 27 C, 1.8 V), ss_0C_1v60 (ss, 0 C, 1.6 V, high R and
C) and ff_70C_2v00 (ff, 70 C, 2.0 V, low R and C), which runs the same decks as
``signoff run signoff/volpin.toml``, or the make target named. The make targets
tester-production, atest-mismatch, atest-drift, toggle-recovery, crossings,
gmin and plots ran on this version; trim-mismatch, cards and cards-skewed ran
before the buffer, gate and logic were drawn, and atest-drift-beta before the
curvature branch joined the macro, and each section says so.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.6 to 2.0 V
   * - VREF
     - output
     - reference, for a comparator gate of about 200 fF; do not load with DC current
   * - TRIM[4:0]
     - input
     - trim code from host fuses, static; code 16 is mid range
   * - TEST_EN
     - input
     - high connects the test buffer to ATEST
   * - CURV_EN
     - input
     - high selects the curvature mode; static, from the same fuse word as TRIM
   * - IBIAS
     - input
     - 1 uA from the tester powers the test buffer; leave open in normal use
   * - ATEST
     - output
     - buffered VREF into the tester's 10 pF; high impedance unless TEST_EN is
       high and IBIAS is driven

Outline
-------

The macro is 196.60 x 142.84 um, 28,081 um2 (0.0281 mm2), with its origin at
the lower-left corner of the outline. Every pin is a rectangle of metal that
reaches the edge named below, labelled with the pin's name. The LEF, written
by Magic from the GDS (``make gds lef``), gives each pin on its own metal and
the rest of every layer from li to met5 as obstruction. A met5 sheet on VSS
covers the whole macro, so nothing may be routed over it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Position (um)
   * - VSS
     - south
     - met3
     - x 20.00 to 22.00
   * - VDD
     - south
     - met4
     - x 60.00 to 62.00
   * - CURV_EN
     - south
     - met2
     - x 117.79 to 118.11
   * - TRIM4
     - south
     - met2
     - x 121.47 to 121.79
   * - TRIM3
     - south
     - met2
     - x 125.15 to 125.47
   * - TRIM2
     - south
     - met2
     - x 128.83 to 129.15
   * - TRIM1
     - south
     - met2
     - x 132.97 to 133.29
   * - TRIM0
     - south
     - met2
     - x 136.65 to 136.97
   * - TEST_EN
     - south
     - met2
     - x 144.93 to 145.25
   * - ATEST
     - east
     - met2
     - y 39.79 to 40.11
   * - IBIAS
     - east
     - met2
     - y 54.34 to 54.66
   * - VREF
     - north
     - met4
     - x 28.00 to 30.00

Operation
---------

In normal use IBIAS is open and TEST_EN low. The core starts by itself from the
supply ramp, because the native devices conduct at zero gate-source voltage,
and VREF is within 1% of its final value after at most 24 ms (startup bench).

For test, the tester drives 1 uA into IBIAS, which powers the buffer, and
raises TEST_EN, which closes the gate to ATEST; it releases both together at
the end. Entering or leaving test mode moves VREF by at most 0.12 mV within
1 ms at the three corners and 0.17 mV at the crossings (toggle bench, with
ATEST held through 10 Gohm from 0 V or from VDD and IBIAS driven from a source
without capacitance). Entering with ATEST driven to the full VDD, or leaving
with capacitance on the tester's IBIAS channel, moves VREF further than these
figures. The buffer input is separated from VREF by a native pseudo-resistor
and 7 pF. Most of the charge that the input pair moves when the buffer turns on
is returned by a small capacitor from a node that swings the other way in test
mode and holds still in normal use, and what is left reaches VREF slowly
through the pseudo-resistor. At ss, 0 C the whole excursion on entry with ATEST
held from VDD peaks at 0.124 mV and is back within 0.05 mV of its old value
19.4 ms after the edge, while an exit stays within 0.04 mV throughout (``make
toggle-recovery``, a 100 ms record of the toggle bench). ATEST must be read
after these waits:

.. list-table::
   :header-rows: 1

   * - Event
     - Wait from 27 C up
     - Wait below 27 C
   * - IBIAS applied and TEST_EN raised
     - 30 ms
     - 50 ms
   * - trim code changed in test mode
     - 30 ms
     - 80 ms

The IBIAS waits are checked by the function bench (ATEST error at the wait in
the table below), with ATEST starting at 0 V. The code-change waits are checked
by the tester_sequence bench, which steps the code from 16 to 31, 0 and 16 in
test mode through the 2 kohm of the trim drivers and reads ATEST at the wait
after each step. ATEST is within 0.24 mV of VREF at that wait at every corner,
and within 0.5 mV of its reading 7.6 ms after the slowest step at tt and
59.9 ms at ss, 0 C. A scratch run outside the benches, made before the
buffer was drawn, shows the residual that matters to the tester's slope, which
is read between 27 and 70 C: at ss, 1.6 V, ATEST is within 1.1 uV of its
settled offset 30 ms after IBIAS at 27 C and within 0.1 uV at 70 C.

The buffer's offset (ATEST - VREF) is about 0.08 mV and changes by at most
4.7 uV between 27 and 70 C at the three corners and at sf and fs, with a sigma
of 2.5 to 4.4 uV over 30 mismatch samples (``make atest-drift``). The kit draws
MOS mismatch through the threshold alone. We budget the current factor of each
device by Pelgrom's area law with twice the kit's oxide-thickness term as its
coefficient (0.689 %um for nfet_01v8, 0.889 %um for pfet_01v8), to cover the
mobility term that the kit leaves out. Each mirror and pair device moves the
drift by 6.3 to 6.5 uV per 0.1% of its current factor, which adds 7.6 to
7.9 uV, and the sigma with both terms is 8.2 to 8.7 uV at the three corners
(``make atest-drift-beta`` on the schematic buffer, before the branch joined
the macro). Each reading is the mean of ATEST over at least
10 ms from the wait, and the production procedure takes 40 ms. The RC on the
buffer input puts most of the noise of ATEST - VREF below 100 Hz, so a mean
removes little of it: 13.4 uV rms for a 10 ms mean at tt against 17.3 uV from
0.1 to 100 Hz. These noise figures are estimates from a .noise analysis at
code 16 in test mode, since ngspice's devices are silent in a transient.

.. list-table::
   :header-rows: 1

   * - TEST_EN
     - IBIAS
     - Buffer
     - ATEST
   * - 0
     - open
     - off
     - high impedance
   * - 0
     - 1 uA
     - on
     - high impedance
   * - 1
     - 1 uA
     - on
     - follows VREF
   * - 1
     - open
     - off
     - high impedance through the closed gate

Curvature mode
--------------

With CURV_EN low the macro runs in its normal mode, which this datasheet
recommends and in which every other section's figures are taken. With CURV_EN
high a branch draws a small current from VX into VREF past the M2 units. Its
share of the core current rises steeply with temperature (2.0% at 0 C, 3.0%
at 27 C and 5.6% at 70 C at tt), so it lifts the hot end of VREF and flattens
the cap that the linear trim leaves. The branch is a p+ drain comb in a well
switched to VX, beside a native copy of the core's upper device, and six more
M1 fingers switch in with it so that the best codes stay near those of the
normal mode. The comb's leakage is modelled by the kit without a process
corner or mismatch, so the mode's TC rests on that model until the comb is
measured on silicon.

CURV_EN must come from the same fuse word as TRIM, because the tester picks
the code in the mode that the chip will run, and the two modes' best codes
differ by up to two codes on the nominal die, while one code from the best
costs about 13 ppm/C in the curvature mode at tt (tester bench). A change of
CURV_EN moves VREF by about 3.8 mV at a held code without passing either
value by more than 0.09 mV, and VREF is within 0.5 mV of its new value after
at most 3.5 ms (mode_toggle bench, ss at 0 C the slowest and largest).

Figures at the nominal die, every block extracted (``signoff sim`` of the
named bench at the three corners with ``--at curv=1`` for the curvature mode):

.. list-table::
   :header-rows: 1

   * - Figure
     - Mode
     - tt
     - ss
     - ff
     - Limit
     - Bench
   * - best code
     - normal
     - 18
     - 12
     - 27
     - 2 to 29
     - curvature
   * -
     - curvature
     - 18
     - 10
     - 27
     - 2 to 29
     - trim
   * - TC at the best code (ppm/C)
     - normal
     - 20.73
     - 27.87
     - 14.33
     - 150
     - curvature
   * -
     - curvature
     - 2.42
     - 4.93
     - 5.25
     - 15
     - trim
   * - residual cap, slope trimmed continuously (ppm/C)
     - curvature
     - 1.40
     - 1.31
     - 1.31
     - 4
     - trim
   * - VREF at code 16 (mV)
     - curvature
     - 148.85
     - 153.03
     - 143.23
     - 60 to 250
     - function
   * - supply power (nW)
     - curvature
     - 2.58
     - 0.26
     - 30.8
     - 4 (at tt)
     - power
   * - added supply power at 27 C, CURV high less low (nW)
     - 
     - 0.079
     - 0.038
     - 0.162
     - 0.3 (at tt)
     - curvature
   * - branch current with CURV low, share of its on value at 70 C (%)
     - 
     - 0.016
     - 0.026
     - 0.009
     - 3
     - curvature
   * - PSR at 100 Hz (dB)
     - curvature
     - -90.3
     - -83.2
     - -89.0
     - -55
     - psr
   * - ripple deviation (mV)
     - curvature
     - 0.032
     - 0.028
     - 0.040
     - 1
     - ripple
   * - start-up settling to 1% (ms)
     - curvature
     - 2.54
     - 22.3
     - 0.26
     - 50
     - startup
   * - worst abs(ATEST - VREF) over 32 codes (mV)
     - curvature
     - 0.080
     - 0.082
     - 0.078
     - 4
     - atest
   * - VREF kick at a TEST_EN edge, ATEST held through 10 Gohm, IBIAS source without capacitance (mV)
     - curvature
     - 0.105
     - 0.085
     - 0.110
     - 0.5
     - toggle
   * - VREF past either value at a CURV_EN edge (mV)
     - 
     - 0.000
     - 0.086
     - 0.002
     - 0.5
     - mode_toggle
   * - settling within 0.5 mV after a CURV_EN edge (ms)
     - 
     - 0.42
     - 3.48
     - 0.04
     - recorded
     - mode_toggle

The curvature bench runs the core, trim array, filter and branch without the
buffer and logic, and gives the normal mode's figures with the branch in
place and off. Left off, the branch moves the best-code TC from 19.7 to
20.7 ppm/C at tt and by under 0.6 ppm/C at ss and ff (curvature bench, before
the buffer, gate and logic were drawn), and the sign-off holds every row in
both modes on this version.

Production trim
---------------

The tester holds one set of model cards for the product and never knows a
die's corner or its own fit. The set is ``model/volpin_cards.spice``, with one
card for each of the five corners tt_27C_1v80, ss_0C_1v60, ff_70C_2v00,
sf_27C_1v80 and fs_27C_1v80, fitted from block runs as the model bench fits
them (see Verilog-A model). ``make cards`` writes it, and it is not edited by
hand. The tester reads every die at one supply, 1.8 V, whatever its corner,
and every card is tabled at that supply. It trims each die from two readings
of ATEST at code 16, one at 27 C and one at 70 C, each the mean of ATEST over
40 ms from the wait above, taken about ten minutes apart (the oven's change
from 27 to 70 C). The procedure is ``volpin/tester.py``:

- Each card is tabled in the model at 1.8 V: VREF at every code and the
  buffer offset (ATEST - VREF in test mode), over 0 to 70 C.
- The die is placed among the five cards by its ATEST slope from 27 to 70 C
  and its level at 27 C. Mismatch moves a corner's dies by about
  +7.0 uV/K and -1.9 mV from the corner's nominal die, nearly along the edge
  from fs to ss, so that mean shift is taken off both readings, and both axes
  are counted in the mismatch sigmas, 2.00 uV/K and 2.12 mV.
- Inside the hull of the five card points the cards are blended by their
  barycentric weights on a Delaunay triangulation, which joins tt to the four
  outer cards. A die outside the hull takes the nearest point of the hull, in
  sigmas, and is never extrapolated.
- A die more than 16.1 sigmas outside the hull is refused, with an error that
  says why. An open ATEST reads 64 sigmas off and one tied to VDD 770. An
  oven error moves a die along the long axis of the set and reads as another
  process, so only a gross one is refused.
- The blended tables' buffer offset at each temperature is taken off its
  reading. The die's difference from the tables at code 16 is taken as
  a + b/T through the two temperatures (T in kelvin), since the M1 fingers'
  mismatch, which makes most of it, goes as 1/T.
- The difference is added to the tables' VREF at every code, and the code of
  least box-method TC over 0 to 70 C is picked. A die beyond either end of
  the trim range gets code 0 or 31.

The card points, as the tester sees them at code 16 and 1.8 V:

.. list-table::
   :header-rows: 1

   * - Card
     - ATEST slope, 27 to 70 C (uV/K)
     - ATEST at 27 C (mV)
   * - tt_27C_1v80
     - -9.74
     - 152.74
   * - ss_0C_1v60
     - +5.44
     - 157.48
   * - ff_70C_2v00
     - -26.86
     - 147.82
   * - sf_27C_1v80
     - -8.49
     - 136.79
   * - fs_27C_1v80
     - -17.75
     - 168.61

The mean shift, the sigmas and the bound are fitted by ``make tester-fit`` on a draw of their own, 30 mismatch samples at
each corner on seeds 7101, 7202, 7303, 7404 and 7505 (tt, ss, ff, sf, fs), and
written to ``model/volpin_placement.txt``. The production figures below are
scored by ``make tester-production`` on 30 other samples at each corner, seeds
8101 to 8105, which fitted nothing. The Makefile names every seed and stops
if two coincide. CI's tester rows run on signoff's fixed seeds at fs and are an
in-sample regression, no score.

The tester bench runs the procedure on the whole macro with the product card
set, and then the die's own trim search at its corner's supply, where the chip
works. ngspice's transient is silent, so the bench adds to each reading one
value drawn from a normal distribution whose sigma is the rms of the 40 ms
mean of ATEST, from a .noise analysis of the die at code 16 in test mode at
that reading's temperature, integrated from 1/600 s (1.7 mHz), since flicker
slower than the oven's change moves both readings alike. The draw is seeded
with the run's mismatch seed, the CRC-32 of the corner's name and the
temperature, so every run repeats and no two corners share a draw. These
noise figures are estimates, as the other noise figures in this datasheet are.

.. list-table:: ``make tester-production``, normal mode, scoring draw, 30 samples a corner
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - picked exactly, of 30
     - 22
     - 25
     - 21
     - 26
     - 23
   * - picked within one code, of 30
     - 30
     - 30
     - 30
     - 30
     - 30
   * - refused, of 30
     - 0
     - 0
     - 0
     - 0
     - 0
   * - TC at the pick (ppm/C)
     - 22.4 to 29.5
     - 28.5 to 36.9
     - 17.0 to 25.6
     - 18.3 to 26.4
     - 32.3 to 40.3
   * - TC at the samples' own best codes (ppm/C)
     - 21.4 to 28.6
     - 28.5 to 36.1
     - 17.0 to 24.3
     - 18.3 to 24.7
     - 32.3 to 38.5
   * - worst TC at the pick above the sample's own best (ppm/C)
     - 8.11
     - 4.10
     - 7.11
     - 4.74
     - 5.76
   * - samples more than 5 ppm/C above their own best, of 30
     - 1
     - 0
     - 1
     - 0
     - 1
   * - share more than 5 ppm/C above, from the budget (%)
     - 5.4
     - 4.1
     - 2.9
     - 2.5
     - 3.9
   * - most samples past 5 ppm/C that the budget allows, of 30
     - 5
     - 4
     - 3
     - 3
     - 4
   * - exact picks expected from the budget (%)
     - 77
     - 81
     - 79
     - 85
     - 76
   * - samples outside the card hull, of 30, and the farthest (sigmas)
     - 0
     - 22, 1.82
     - 25, 1.71
     - 24, 3.42
     - 25, 2.56
   * - reading noise, rms over the samples at 27 and 70 C, estimate (uV)
     - 14.2, 13.7
     - 15.3, 14.1
     - 13.4, 13.4
     - 13.1, 13.5
     - 16.7, 14.4
   * - buffer offset-change sigma, threshold and current factor (uV)
     - 8.44
     - 8.59
     - 8.60
     - 8.47
     - 8.35
   * - card residue and spread in the box tilt, over 43 K (uV)
     - +9.3, 19.1
     - +16.8, 10.2
     - -0.1, 10.0
     - +0.9, 4.2
     - +11.5, 13.8
   * - slope step at the samples' best codes (uV/K)
     - 2.49
     - 3.01
     - 2.01
     - 2.54
     - 2.32
   * - without the sample's own card: within one code, of 30
     - 30
     - 30
     - 30
     - 30
     - 17
   * - the same: worst TC at the pick above the sample's own best (ppm/C)
     - 8.59
     - 4.10
     - 7.37
     - 12.5
     - 17.7

These come from the tester bench with every block extracted, on the sources
of this version. Over the 150 samples, 117 are picked exactly, all 150 within
one code, none is refused, and 3 lie more than 5 ppm/C above their own best
(one each at tt, ff and fs), against 3.8% that the budget expects.
Every corner but tt meets the aim of the procedure: every sample within one
code, none refused, and a budget share past 5 ppm/C of at most 5%, with the
measured count within what the budget allows. At tt the budget's share is
5.4%, against 5.1% before the buffer, gate and logic were drawn and 4.4%
before the branch joined the macro, because the spread of the blended card's
error over the tt dies is 19.1 uV on this draw against 14.3 uV before the
branch, while 1 of 30 samples lies past 5 ppm/C (5 allowed). This is listed in
``signoff/pending``. ``make tester-production``
exits with an error where a corner misses any of these, and lists each
corner's misses in ``build/tester-production/summary.txt``.

In the curvature mode the tester reads ATEST at code 16 at each temperature
twice, with CURV_EN low and then high. After raising CURV_EN it waits 30 ms
at 27 C and 10 ms at 70 C before the 40 ms window (see Curvature mode), so the
mode adds 70 ms and 50 ms to the two readings. The readings with CURV_EN low
choose the blend of cards as in the normal mode. Each card is tabled three
ways, in the normal mode, with the switched fingers alone and in the whole
curvature mode, which splits its mode step into the fingers' step and the
branch's term. The die's own steps between its two readings at 27 and 70 C
scale each part, the scaled step is added to the blended normal tables, and
the readings with CURV_EN high pick the code on them. A die whose finger step
or branch term comes out below a quarter or above four times the card's is
refused. The fuses then hold the code with CURV_EN high.

.. list-table:: ``make tester-production CURV=1``, curvature mode, the same samples
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - picked exactly, of 30
     - 24
     - 26
     - 18
     - 25
     - 17
   * - picked within one code, of 30
     - 30
     - 30
     - 28
     - 30
     - 29
   * - refused, of 30
     - 0
     - 0
     - 0
     - 0
     - 0
   * - TC at the pick (ppm/C)
     - 4.3 to 10.4
     - 2.6 to 14.6
     - 2.7 to 24.0
     - 1.4 to 15.7
     - 2.8 to 24.3
   * - TC at the samples' own best codes (ppm/C)
     - 4.3 to 8.2
     - 2.6 to 9.4
     - 2.6 to 7.1
     - 1.4 to 8.7
     - 2.6 to 7.7
   * - samples more than 5 ppm/C above their own best, of 30
     - 0
     - 1
     - 8
     - 1
     - 5
   * - card residue and spread in the box tilt, over 43 K (uV)
     - +7.0, 31.0
     - -0.7, 29.2
     - -6.6, 29.4
     - -5.7, 23.9
     - -9.6, 37.0
   * - slope step at the samples' best codes (uV/K)
     - 2.15
     - 2.68
     - 1.72
     - 2.16
     - 2.21

Every sample's TC at the pick lies within the plan's 25 ppm/C for this mode,
with the worst at 24.3 ppm/C (fs) and 24.0 ppm/C (ff). 110 of 150 samples
are picked exactly and 147 within one code; two ff samples and one fs sample
are picked two codes off. One code from the best costs 9.7 to 17.5 ppm/C in
this mode against 7.5 to 11.4 in the normal mode (mean over the samples), and
the card's error in the box tilt spreads by 24 to 37 uV over the dies against
4 to 19 uV in the normal mode, since the two extra readings and the two
scales add their own errors. The nominal tt die is picked at 17 against its
best 18 (10.9 against 2.4 ppm/C), the ff die one code high, and the others
at their best code.

The budget is ``exact_pick_rate`` and ``tc_excess_rate`` of
``volpin/tester.py``. It takes the error in the die's slope as normal: its
sigma holds the reading noise of the two means, the buffer's offset change
and the card's spread over the dies, and its mean is the card residue, each
over the 43 K between the readings, counted in steps of the slope at the best
code. It takes each die's own optimum as uniform within its best code, and a
pick one code off as costing the TC step times (1 - 2u) for a die whose
optimum lies u codes inside its best code. The card's error is counted in the
tilt that the box-method TC sees (the slope whose removal leaves the least
box height), since the pick and the die's best code both minimise that TC.
The kit draws MOS mismatch through the threshold alone, so the buffer sigma
adds 7.86 uV from the current factor, the largest of the three corners from
``make atest-drift-beta`` (see Operation), to the samples' own spread. The
allowance is the most samples past 5 ppm/C that a procedure at the budget's
share exceeds with under 2% chance. The measured exact rates, 67 to 90%, lie
within the binomial spread of about seven points on 30 samples about the
budget's but at tt, where 67% lies 1.4 spreads under the budget's 78%.

The nominal dies carry no mismatch, but the mean shift is taken off them too,
so they are placed off their own cards: the nominal tt die takes 0.45 of tt,
0.33 of ff and 0.23 of fs. The a + b/T term carries the rest, and each is
picked at its best code, 18, 12, 27, 18 and 21 at tt, ss, ff, sf and fs. The
specification's recorded row tester_pick, the pick less the best code of the
blended tables themselves, reads -3, -2 and 0 at tt, ss and ff for that
reason. Mismatch samples therefore judge the procedure, not nominal dies.

Without the sample's own card, as for a die of a process the set misses by
one corner, every tt, ss, ff and sf sample is still picked within one code,
while 13 of 30 fs samples are picked two codes off: the blend of the other
four cards misses the fs dies' curvature gap (the chord slope from 27 to 70 C
less that from 0 to 70 C) by 3.2 to 3.7 uV/K. That is why the set holds the
skewed corners. None of these dies is refused.

Two ways to pick were tried and not kept (see the design notes): the code of
least expected TC under the slope's uncertainty, which chose another code on
1 of 150 dies of the fitting draw, and taking each card's mean error off the
pick, which made the picks of the fitting draw worse.

CI trims signoff's fixed-seed samples at fs through
``signoff/volpin_skew.toml``, an in-sample regression and no score: every
pick within one code (tester_pick_die) and at least 27 of 30 within 5 ppm/C
of their own best (tester_tc_at_pick). At the fs budget with the buffer spread
that simulated dies carry (threshold only, 2.6 uV), 3.2% of dies lie past
5 ppm/C, and more than 3 of 30 do with 1.4% chance. The same run trims each
sample without the fs card and records the pick and the curvature-gap error.
On this version it picks 22 of 30 exactly and all within one code, 29 of 30
within 5 ppm/C, and without the fs card 19 of 30 within one code (``signoff
run signoff/volpin_skew.toml`` of this version).

The 40 ms mean adds 30 ms to each reading. The noise of ATEST is mostly
flicker below 100 Hz, so a longer mean gains little more.

Electrical characteristics
--------------------------

Normal mode, code 16 unless a row names another. Limits are the
specification's; a limit marked (at tt) is held at typical only, and the
other corners are recorded. The rows of 30 samples at tt come from
``signoff sim`` of the dc and atest benches with ``--samples 30``, and the
ATEST error of 30 samples at the other corners is in the section Mismatch.
The tester rows come from the nominal dies of ``make tester-production``, the
atest_drift sample rows from ``make atest-drift`` on this version, and the
current-factor row from ``make atest-drift-beta``, run before the branch
joined the macro.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Run
   * - VREF, code 16 (mV)
     - 152.7
     - 156.8
     - 146.6
     - 60 to 250
     - function bench
   * - VREF, codes 0 and 31 (mV)
     - 137.3, 161.5
     - 142.9, 164.9
     - 128.9, 156.7
     -
     - dc bench
   * - TC at the best code, box method over 0 to 70 C (ppm/C)
     - 20.8
     - 27.9
     - 14.3
     - 150
     - trim bench, ``make plots``
   * - best code
     - 18
     - 12
     - 27
     -
     - trim bench, ``make plots``
   * - TC at code 16, untrimmed (ppm/C)
     - 39.2
     - 74.7
     - 156.8
     -
     - trim bench, ``make plots``
   * - largest slope step between adjacent codes (uV/K)
     - 4.50
     - 4.46
     - 4.54
     -
     - trim bench, ``make plots``
   * - untrimmed spread, sigma over mean, 30 samples (%)
     - 1.19
     - not run
     - not run
     - 3 (at tt)
     - dc bench
   * - supply power, TEST_EN low, IBIAS open (nW)
     - 2.50
     - 0.25
     - 29.9
     - 4 (at tt)
     - power bench
   * - PSR at 100 Hz (dB)
     - -83.5
     - -69.6
     - -87.8
     - -35
     - psr bench, ``make plots``
   * - worst PSR, 1 Hz to 100 MHz (dB)
     - -63.9
     - -65.0
     - -62.8
     -
     - psr bench, ``make plots``
   * - VREF deviation under 100 mV, 50 MHz ripple, normal and test mode (mV)
     - 0.063, 0.064
     - 0.056, 0.056
     - 0.079, 0.081
     - 1
     - ripple bench
   * - line sensitivity, 1.6 to 2.0 V (%/V)
     - 0.00012
     - 0.00011
     - 0.00012
     - 1 (stretch)
     - dc bench
   * - settling to 1% after a 10 us supply ramp, worst of codes 16 and 31 (ms)
     - 2.71
     - 23.71
     - 0.27
     - 50
     - startup bench, ``make plots``
   * - worst \|ATEST - VREF\| over 32 codes (mV)
     - 0.080
     - 0.082
     - 0.078
     - 4
     - atest bench
   * - the same, worst of 30 samples (mV)
     - 1.88
     - not run
     - not run
     - 4 (at tt)
     - atest bench
   * - VREF kick, worst event of entering and leaving test mode and of TEST_EN alone, ATEST held through 10 Gohm, IBIAS source without capacitance (mV)
     - 0.108
     - 0.085
     - 0.115
     - 0.5
     - toggle bench
   * - VREF kick of TEST_EN alone, IBIAS on, ATEST held through 10 Gohm from 0 V and from VDD (mV)
     - 0.016
     - 0.011
     - 0.024
     -
     - toggle bench
   * - ATEST within 0.5 mV of its reading, after IBIAS and TEST_EN (ms)
     - 2.4
     - 29.7
     - 0.19
     -
     - function bench
   * - \|ATEST - VREF\| at the wait above, code 16 (mV)
     - 0.043
     - 0.121
     - 0.147
     - 4
     - function bench
   * - \|ATEST - VREF\| at the code-change wait, worst step of 16, 31, 0, 16 (mV)
     - 0.079
     - 0.231
     - 0.077
     - 4
     - tester_sequence bench
   * - ATEST within 0.5 mV of its reading after a code step, worst step (ms)
     - 7.6
     - 59.9
     - 0.83
     -
     - tester_sequence bench
   * - noise of ATEST - VREF, 0.1 to 100 Hz, estimate (uV rms)
     - 17.3
     - 18.5
     - 10.7
     -
     - tester_sequence bench
   * - the same, mean over 10 ms, estimate (uV rms)
     - 13.4
     - 16.1
     - 9.0
     -
     - tester_sequence bench
   * - nominal die: tester's pick minus the best code of its blended card tables (codes)
     - -3
     - -3
     - 0
     - (recorded)
     - tester bench, product cards and extracted
   * - nominal die: tester's pick minus the die's own best code (codes)
     - 0
     - 0
     - 0
     -
     - tester bench
   * - nominal die: TC at the pick above that at the die's own best code (ppm/C)
     - 0
     - 0
     - 0
     -
     - tester bench
   * - buffer offset change, ATEST - VREF from 27 to 70 C at code 16 (uV)
     - -0.9
     - -2.6
     - +0.1
     - 10 (own row)
     - atest_drift bench
   * - the same, sigma of 30 samples, threshold mismatch (uV)
     - 3.2
     - 4.4
     - 2.5
     - 10 (own row, at tt)
     - atest_drift bench, ``make atest-drift``
   * - the same, sigma with the budget's current-factor mismatch added (uV)
     - 8.3
     - 8.7
     - 8.2
     - 10 (plan)
     - ``make atest-drift-beta``
   * - buffer phase margin into the gate and 10 pF (deg)
     - 62.0
     - 61.5
     - 60.2
     - 45
     - stability bench
   * - buffer unity-gain frequency (kHz)
     - 242
     - 220
     - 244
     -
     - stability bench

The untrimmed spread is a schematic row of the specification. Before the
branch joined the macro, with every block as its schematic (``signoff sim`` of
the dc bench with ``--schematic``), it was 1.31% at tt against 1.36% with the
drawn blocks extracted.

Left off, the branch couples the supply into VREF. In the normal mode CURV_N
sits at VDD and drives the gate of the on switch that parks the well at VREF,
whose channel capacitance adds about 2 fF from VDD to VREF. PSR at 100 Hz at ss
fell from -83.6 to -69.4 dB and the ripple deviation at ff rose from 0.024 to
0.070 mV, both far inside their limits.

Verilog-A model
---------------

``model/volpin.va`` models the macro for a user's own top level, with the same
pins. VREF follows eq. (3.31) of "Temperature-Compensated Subthreshold CMOS
Voltage References for Ultra-Low Power Applications" (section 3.3), extended
with the term of the unequal slope factors of M1 and M2 in the core current,
the code's S2, a second-order term in the threshold difference and a line term.
VREF reaches its DC value through the core's output conductance and C_VREF,
with a capacitance from VDD. The test buffer is a follower whose offset is a
parabola in temperature, behind the switch to ATEST. Start-up and noise are not
modelled.

With CURV_EN high, S1 grows by the W/L of the six switched M1 fingers, I_core
steps by a fitted ratio, and M2 carries (1 - x) I_core, so VREF rises by
phi_t ln(1/(1 - x))/B'. The branch current x I_core is the sum of two Arrhenius
laws, the p+ comb's and the native leaker's, and the native's falls as
exp(-VREF/phi_t) because its source sits on VREF. The buffer offset is the
normal mode's in both modes.

.. list-table:: Curvature branch parameters of the model card
   :header-rows: 1

   * - Parameter
     - Meaning
   * - s1_curv
     - W/L that the switched M1 fingers add to S1, read from the branch's netlist
   * - i_core_curv
     - I_core in the curvature mode over I_core in the normal mode
   * - i_comb, e_comb
     - comb leakage at 27 C (A) and its activation energy (eV)
   * - i_native, e_native
     - native leaker's current at 27 C with its source on VSS (A) and its activation energy (eV)

The model bench fits the card at each corner from block runs: the core with the
trim array, filter and curvature branch at codes 0, 8, 16, 24 and 31 over 0 to
70 C in both modes, two supplies, the buffer and switch at 0, 27 and 70 C, and
an .ac run of VREF. The branch's laws are fitted to its own current, which
they follow within 1.4% at every fit point of the five corners (``make cards``). The bench then
compares the model with a separate run of the whole macro at all 32 codes at 0,
27 and 70 C, in the mode that the run sets. The capacitance from VDD is fitted
to the block run's PSR at 100 Hz in the normal mode. The PSR rows are judged
on the transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - worst \|model - transistors\| of VREF, 32 codes at 0, 27 and 70 C, normal mode (mV)
     - 0.024
     - 0.035
     - 0.021
     - 1
   * - the same, curvature mode (mV)
     - 0.050
     - 0.056
     - 0.050
     - 1
   * - worst slope error over 0 to 70 C, any code, normal mode (uV/K)
     - 0.13
     - 0.26
     - 0.30
     -
   * - the same, curvature mode (uV/K)
     - 0.39
     - 0.29
     - 0.48
     -
   * - PSR at 100 Hz, model minus transistors, normal mode (dB)
     - -0.9
     - -1.3
     - -0.1
     -
   * - the same, curvature mode (dB)
     - +5.7
     - +12.1
     - +0.8
     -
   * - buffer offset, model minus transistors, worst of 0, 27 and 70 C, normal mode (uV)
     - 0.03
     - 0.03
     - 0.01
     -
   * - the same, curvature mode (uV)
     - 0.39
     - 0.43
     - 0.36
     -

These come from ``signoff sim signoff/volpin.toml model`` at the three corners
with ``--at curv=0,1``, the model against the macro with every block
extracted. The model's curvature-mode PSR keeps the normal
mode's pole and supply coupling. In the curvature mode most of the error is a level
of 28 to 45 uV at 0 C at every code, left by the step of the switched fingers.
On scratch runs of the blocks with both leakers taken out of the branch, at tt
and fs, the equation's S1 term missed the transistors' step of about -4.2 mV at
0 C by 1%, less when hot.

The product card set ``model/volpin_cards.spice`` holds the fit of each of the
five corners tt, ss, ff, sf and fs as a card named after it
(``volpin_tt_27C_1v80`` and so on), for the tester. ``make cards`` runs the
same fit at the five corners, sf and fs through the skewed-corner configuration
at 27 C and 1.8 V, and writes the file, whose first lines say that it is generated. The model bench compares each
corner's own fit with the card of that corner and fails where the file is
missing or malformed or lacks the corner. The project's own rows hold the card
to 1 mV against the transistors (card_match), the model_match limit, and its
buffer offset change from 27 to 70 C to 10 uV of the fit's (card_offset_change).
10 uV is 0.23 uV/K on the tester's slope, an eighth of the least slope step near
the best codes, and costs at most three points of the exact-pick rate (see Production trim).
Every card carries both modes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - worst \|card - transistors\| of VREF, 32 codes at 0, 27 and 70 C, normal and curvature mode (mV)
     - 0.024, 0.050
     - 0.035, 0.056
     - 0.021, 0.050
     - 1
   * - worst \|card - own fit\| of VREF, the same points (mV)
     - 0
     - 0
     - 0
     -
   * - buffer offset change from 27 to 70 C, card (uV)
     - -0.86
     - -2.42
     - +0.07
     -
   * - \|card - own fit\| of that change, both modes (uV)
     - 0.07
     - 0.13
     - 0.01
     - 10

These come from the same runs, model against extracted, with the cards that
``make cards`` wrote before the buffer, gate and logic were drawn; the cards
were not fitted again, so each corner's own fit now differs from its card by
the small amounts above. The configuration has no sf or fs corner, so
``make cards-skewed`` holds those two cards to the transistors the same way,
outside CI, in both modes (``--at curv=0,1``): the worst \|card - transistors\|
is 0.025 mV at sf and 0.062 mV at fs in the normal mode, and 0.049 and
0.077 mV in the curvature mode. The card's buffer
offset change is +0.58 and -4.53 uV against the transistors' +0.58 and
-4.53 uV. That run was made before the buffer, gate and logic were drawn.

Control logic
-------------

The macro simulates the hand netlist of low-leakage kit inverters, which the
logic bench proves equivalent to the netlist that the kit's stock OpenROAD flow
synthesises from the RTL. The drawn logic is that netlist's 18 kit cells in one
row with three taps, which LVS ties to it, and it draws 0.55 pA at tt and
7.3 pA at ff (``signoff run signoff/volpin_ctrl.toml``). The bench's self-checking testbench drives all 128
input vectors (TRIM, TEST_EN and CURV_EN) and a power-up test on the RTL, the
hand netlist and the synthesised netlist, and found no failure. The flow bench routes the logic on
sky130hd with no DRC or antenna violation, and its worst slack with a 5% derate
is 4.076 ns against the kit's ss Liberty (-40 C, 1.60 V) and 4.034 ns against
its ff Liberty (-40 C, 1.95 V), both hold, with a virtual clock of 10 ns and
2 ns input and output delays. The kit has no Liberty at 0 or 70 C.

Drawn blocks
------------

``make gds`` draws the seven blocks and the macro. Each block has its own
configuration of kind analog, whose ``signoff run`` checks DRC (zero errors),
LVS (match) and capacitance extraction, and holds one row on the extracted
block alone at the three corners. The macro's configuration
``signoff/volpin_top.toml`` checks DRC, LVS, extraction and the LEF of the
whole, and holds the rows in the table after this one on the macro extracted
as one.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Own row
     - tt
     - ss
     - ff
     - Limit
     - Run
   * - volpin_core
     - 99.85 x 27.61
     - VREF into 200 fF, trim array off (mV)
     - 137.31
     - 142.94
     - 129.02
     - 80 to 250
     - ``signoff run signoff/volpin_core.toml``
   * - volpin_trim
     - 78.11 x 28.13
     - worst error of a group's current against its weight (%)
     - 0.0067
     - 0.0070
     - 0.0562
     - 1
     - ``signoff run signoff/volpin_trim.toml``
   * - volpin_filter
     - 63.00 x 60.00
     - capacitance at 100 kHz (pF)
     - 6.88
     - 7.66
     - 6.14
     - 5.28 to 8.96
     - ``signoff run signoff/volpin_filter.toml``
   * - volpin_curv
     - 31.58 x 28.60
     - branch current with CURV low over its value with CURV high (%)
     - 0.0035
     - 0.0129
     - 0.0104
     - 3
     - ``signoff run signoff/volpin_curv.toml``
   * - volpin_buf
     - 116.50 x 99.84
     - \|OUT - VIN\| at 150 mV, 1 uA into IBIAS, 10 pF on OUT (mV)
     - 0.079
     - 0.081
     - 0.076
     - 1.5
     - ``signoff run signoff/volpin_buf.toml``
   * - volpin_tgate
     - 5.60 x 4.40
     - on-resistance, A at 250 mV and at VDD - 0.1 V (kohm)
     - 1.25, 4.70
     - 1.72, 6.71
     - 1.05, 3.68
     - 30.9
     - ``signoff run signoff/volpin_tgate.toml``
   * - volpin_ctrl
     - 36.42 x 3.20
     - supply current, inputs all low and all high (pA)
     - 0.55, 0.51
     - 0.14, 0.13
     - 7.18, 7.30
     - 100
     - ``signoff run signoff/volpin_ctrl.toml``

.. list-table::
   :header-rows: 1

   * - Macro, extracted as one
     - tt
     - ss
     - ff
     - Limit
   * - VREF deviation under 100 mV, 50 MHz ripple, normal and curvature mode (mV)
     - 0.067, 0.035
     - 0.059, 0.030
     - 0.089, 0.043
     - 1
   * - capacitance onto VREF from VDD and every logic line (fF)
     - 0.89
     -
     -
     - 40 (plan)
   * - capacitance onto SENSE from VDD, ON and ON_N (fF)
     - 0, 0, 0
     -
     -
     - 2 each (plan)
   * - area (um2)
     - 28,081
     -
     -
     - 30,000 (plan)

The ripple row is the ripple bench on the macro's extracted netlist, and the
capacitances are read from that netlist by the coupling bench
(``signoff run signoff/volpin_top.toml``). Of the 0.89 fF onto VREF, 0.010 fF
comes from VDD and 0.55 fF from EN4; the extraction gives no capacitor from
VDD, ON or ON_N onto SENSE.

The extracted core holds 32 M1 fingers of W = 1, L = 0.22 and 18 M2 units of
W = 7, L = 3, each its own device, with a dummy at each end of both rows; the
trim array holds its 31 units, each its own device, with 8 dummies, and the
extraction merges none of them. The buffer's pair and mirror devices are two
fingers each in common centroid with dummies, and every finger extracts as its
own device with the schematic's diffusion. The logic is the hand netlist's 18
kit cells in one row with their taps, and its 76 transistors match the kit's
cell netlists. No VDD metal runs over the filter, VREF, VX or SENSE.

The extracted branch holds its six M1 fingers of W = 1, L = 0.22, each its own
device with a dummy at each end of the row, the native leaker, the four
switches and the 10 x 10 um MIM of the kick cancellation. Its comb extracts as
the pfet's drain with 245.9 um2 and 1186 um of edge against the schematic's
243.6 um2 and 1184 um. The cell must be placed as drawn or mirrored left to
right, because the extraction counts the comb on the wrong side of its
device at the other orientations.

.. image:: layout.png

The macro as drawn, without its met5 sheet (``make layout-png``). The filter
and branch are at the west, the buffer at the east, the core and trim array
along the south edge with the logic under the trim array, and the gate at the
east edge.

Mismatch
--------

Runs outside CI on 30 fixed-seed mismatch samples at each named corner.
``make atest-mismatch`` and ``make atest-drift`` ran on this version with
every block extracted. ``make trim-mismatch`` ran before the buffer, gate and
logic were drawn; its tt samples are the ones CI repeats, and they give the
same figures on this version.

``make trim-mismatch`` runs the trim search on every sample in both modes,
with the core, trim array, filter and branch extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - Best codes
     - TC at the best code (ppm/C)
     - TC at code 16 (ppm/C)
     - Largest slope step (uV/K)
     - Residual cap (ppm/C)
   * - tt_27C_1v80
     - normal
     - 12 to 17
     - 21.6 to 29.2
     - 21.6 to 76.8
     - 4.47 to 4.50
     - 20.3 to 26.2
   * -
     - curvature
     - 12 to 16
     - 2.94 to 8.68
     - 3.17 to 64.1
     - 3.26 to 3.46
     - 2.25 to 6.25
   * - ss_0C_1v60
     - normal
     - 6 to 10
     - 28.8 to 39.2
     - 96 to 172
     - 4.43 to 4.46
     - 27.8 to 34.1
   * -
     - curvature
     - 6 to 9
     - 2.60 to 11.0
     - 108 to 171
     - 3.38 to 3.57
     - 2.13 to 6.05
   * - ff_70C_2v00
     - normal
     - 19 to 25
     - 16.7 to 24.0
     - 48.5 to 130
     - 4.51 to 4.55
     - 15.8 to 21.7
   * -
     - curvature
     - 20 to 25
     - 2.62 to 8.74
     - 48.6 to 116
     - 3.12 to 3.34
     - 2.29 to 6.27

Every best code lies within 2 to 29 in both modes, against the trim range of
0 to 31. In the curvature mode 3 of 30 samples at each corner leave a residual
cap above 4 ppm/C, the budget of the nominal die, because the M1 fingers'
mismatch changes the bow that the branch meets. CI holds the tt samples of
both modes in its own rows tc_trimmed_mismatch and trim_range_mismatch.

``make atest-mismatch`` holds the worst \|ATEST - VREF\| over 32 codes at
1.88 mV at ss_0C_1v60, at ff_70C_2v00 and at ss, 70 C, 1.6 V, in both modes,
against 4 mV, every time on the same sample; at tt the sign-off's own mismatch
run gives 1.88 mV too.

``make atest-drift`` runs the buffer drift bench, ATEST - VREF at code 16 from
27 to 70 C, on the nominal die and 30 samples at each corner and at the kit's
sf and fs corners at 1.8 V. The kit's samples carry threshold mismatch only;
see Operation for the current-factor term.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (uV)
     - Sigma of 30 samples (uV)
     - Samples (uV)
   * - tt_27C_1v80
     - -0.94
     - 3.18
     - -5.4 to +4.7
   * - ss_0C_1v60
     - -2.56
     - 4.42
     - -8.7 to +7.0
   * - ff_70C_2v00
     - +0.06
     - 2.48
     - -4.0 to +4.5
   * - sf, 1.8 V
     - +0.53
     - 3.38
     - -4.2 to +6.6
   * - fs, 1.8 V
     - -4.63
     - 2.97
     - -8.9 to +0.7

CI holds the nominal change at the three corners within 10 uV (own row
buffer_drift) and the sigma at tt within 10 uV (buffer_drift_spread).

Crossings
---------

``make crossings`` runs the function, dc, trim, atest, toggle and startup
benches in both modes, and the stability bench, at six crossings of the
specification's ranges outside CI: ff at 70 C and 1.6 V, ss at 0 C and 2.0 V,
ss at 70 C and 1.6 V, ff at 0 C and 2.0 V, ss transistors with low R and C,
and ff transistors with high R and C, with every block extracted. Every
figure of these benches held its limit at every crossing in both modes. The
worst normal-mode figures were an ATEST error of 0.082 mV over 32 codes and
0.29 mV at the wait (both ss transistors, low R and C), a settling time of
23.29 ms (ss, 0 C, 2.0 V), a kick of 0.173 mV (ff, 0 C, 2.0 V), a TC of
27.87 ppm/C at the best code (ss) and a phase margin of 56.3 deg (ss
transistors, low R and C). The slowest ATEST after IBIAS was 32.1 ms (ss,
0 C, 2.0 V), inside the 50 ms wait. In the curvature mode the residual cap was
1.31 ppm/C or less, the best-code TC 5.25 ppm/C or less and the kick
0.170 mV or less. The make target's first run exits with an error, because
``signoff sim`` judges the curvature mode's own rows on the normal mode's runs
too; the figures above are read from the runs.

The gmin used by every run is 1e-15. ``make gmin`` repeats the trim and dc
benches at ss_0C_1v60 with 1e-16 in both modes, every block extracted: VREF at
code 16 is 156.87 mV with either gmin, and the best TC is 27.64 ppm/C with
1e-16 against 27.87 ppm/C, both at code 12; in the curvature mode VREF is
153.09 mV with either, and the best TC 5.08 against 4.93 ppm/C, both at
code 10.

Curves
------

The curves are drawn by ``doc/plots.py`` from the trim, startup, psr and model
benches of ``make plots`` at the three corners in both modes, with every block
extracted.

.. image:: vref_temperature.png

VREF against temperature at the best code of each corner in the normal mode
(solid) and the curvature mode (dashed) (trim bench).

.. image:: trim_slope.png

Slope of VREF against temperature at every code, normal mode (trim bench).

.. image:: startup.png

VREF at code 16 after a 10 us supply ramp, normal mode (startup bench).

.. image:: psr.png

VREF over VDD in normal mode (psr bench).

.. image:: model_error.png

The Verilog-A model's VREF minus the transistors' at every code, at 0, 27 and
70 C at each corner's process and supply, normal mode (model bench).

.. image:: model_error_curvature.png

The same in the curvature mode.
