Design review
=============

The plan was reviewed once before design work. Findings R1 to R8 come from
that review, were worked through by hand from the kit's models and the thesis,
and changed the plan. R9 was found later by the whole-macro benches, and R10 to
R13 by a separate review pass of the change that R9 brought, which had no part
in it and worked its cases by hand and in scratch simulations. R14 to R19 come
from the review of the first landing, and R20 to R22 from the review of the
built version 1. V2-3 comes from the review of the plan's version 2 for
production trim, and R23 was met while closing R20. R24 to R28 come from the
review of the production trim that closed R20, and V2-5 to V2-9 from the
review of the plan's change to five-corner production trim. V2-1, V2-2 and
V2-4 come from the review of the plan's curvature mode. Each finding names the run that must show
it closed, and the state column says what the runs of this version show. The
failing cases are from the schematic of their time. The states of R16 and R17
are from runs in which every block is drawn and extracted, and the macro too
where they say so; the other states are from runs in which the core, trim
array, filter and curvature branch were extracted and the other blocks were
schematics, before the rest was drawn. A state's run is ``signoff sim`` of the
bench named at the three corners unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 22 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Settling at ss, 0 C, 1.6 V, high cap was budgeted from the small-signal
       time constant, while charging C_VREF from 0 V at 0.1 nA takes 30 to 36 ms
       before the 1% tail starts.
     - serious
     - Settling is budgeted as (C_VREF*VREF + C_VX*VX)/I + 4.6*n1*phi_t*C_VREF/I
       at most 25 ms. C_VREF is 6 to 8 pF and the core current at tt is 1.2 to
       1.4 nA.
     - startup bench at ss_0C_1v60, codes 16 and 31 (row settle)
     - Met. 22.53 ms at ss_0C_1v60 (code 31, code 16 22.43 ms), 2.56 ms at
       tt and 0.25 ms at ff (startup bench). The 7 pF on the buffer side (R9,
       R15, R23) is included.
   * - R2
     - A buffer input pair small enough for the TEST_EN kick misses the 4 mV
       ATEST limit on a third of dies, and one large enough for the offset kicks
       VREF by 5 to 16 mV.
     - serious
     - The buffer's bias follows IBIAS and TEST_EN only closes the transmission
       gate. The pair is sized for offset with its well on VDD.
     - atest bench at every corner and with 30 samples; toggle bench with ATEST
       from 0 V and from VDD; ripple bench with the buffer off and on
     - Met. ATEST error 0.076 to 0.081 mV at the three corners, worst of 30
       samples 2.01 mV at tt (atest bench). Toggle and ripple are met after R9
       and R15.
   * - R3
     - ngspice's default gmin across about 90 junctions bypasses 7 to 21% of a
       0.1 nA core at ss and adds box height that silicon does not have.
     - serious
     - gmin = 1e-15 in the configuration's spice options.
     - ``make gmin``: trim and dc benches at ss_0C_1v60 with gmin 1e-15 and 1e-16
     - Closed. At ss_0C_1v60, VREF at code 16 is 156.869 against 156.871 mV,
       and the best TC is 28.40 against 28.21 ppm/C at code 12.
   * - R4
     - With n1 about 1.4 and n2 about 1.2, VREF carries ((n1 - n2)/n2)*phi_t*ln(I_core),
       about +0.2 mV/K, and the TC optimum lands at 50 to 80 mV.
     - serious
     - The sizing script carries the term with the simulated I_core(T). VT1 - VT2
       is raised with a short, narrow M1 and long M2 units.
     - ``make sizing``; dc bench at codes 0, 16 and 31 at every corner
     - Met. The best codes are 12, 18 and 27 at ss, tt and ff (trim bench,
       ``make plots``; the base moved for R14). VREF at codes 0, 16 and 31 is
       137.3, 152.7 and 161.5 mV at tt, and 128.9 mV at code 0 at ff (dc
       bench). The script's optimum S2/S1 lies 11.8% below the sweep's at tt
       (sizing bench, row sizing_check, recorded).
   * - R5
     - The buffer offset drifts with temperature (its output NMOS sits at
       VDS = VREF), a false slope of two to three codes for the tester.
     - serious
     - The model carries the offset against temperature and the tester
       procedure subtracts it.
     - tester bench at every corner (row tester_pick)
     - Met. The model carries the offset as a parabola in temperature, within
       2 uV of the macro at 0, 27 and 70 C (model bench). The offset falls by
       0.36 to 0.49 mV from 27 to 70 C at the three corners, 3 to 4 codes of
       false slope, and the tester procedure takes it off each reading. The
       tester bench picks the model's best code at every corner (row
       tester_pick, 0 codes).
   * - R6
     - At ff, 70 C, code 0 sat at 83 to 86 mV, too low for the buffer mirror.
     - serious
     - VREF at least 120 mV at mid code and 80 mV at code 0 at every corner;
       systematic buffer offset at most 1.5 mV.
     - atest bench, error at code 0, at ff_70C_2v00; dc bench at code 0
     - Met. Error at code 0 is 0.32 mV at ff_70C_2v00 (atest bench) and
0.17 mV at ff, 70 C, 1.6 V (``make crossings``); the worst code
       gives 0.32 and 0.39 mV.
   * - R7
     - With S2 = (20 + code) units the slope step at code 0 was 4.2 to 5.0 uV/K.
     - minor
     - S2 = (22 + code) units.
     - trim bench, largest slope step between adjacent codes
     - Met. With 18 base units (R14) the largest step is 4.50, 4.46 and
       4.54 uV/K at tt, ss and ff (trim bench, ``make plots``), inside the
       5 uV/K that R14 allows.
   * - R8
     - With TEST_EN edges 1 ms apart at ss, the falling kick was read on top of
       the rising one's residue.
     - minor
     - Each edge starts from a settled state and is measured against its own
       value just before the edge.
     - toggle bench at ss_0C_1v60
     - Met. Every event of the toggle bench starts from its own operating
       point and is measured against its value just before the edge. TEST_EN
       alone kicks 0.0005 mV at ss_0C_1v60, 0.0013 mV at tt and 0.0031 mV at ff.
   * - R9
     - Found by the whole-macro benches after the plan review. Closing the gate
       shares the follower output with the 10 pF on ATEST, so the pair slews
       fully unbalanced and its tail node kicks VREF through 240 fF by 0.9 to
       1.3 mV (limit 0.5 mV). The input device over its VDD well also couples
       105 to 190 fF of VDD onto VREF, 2.5 to 2.8 mV under the 50 MHz ripple
       (limit 1 mV) and -35.7 dB PSR at 100 Hz at ss.
     - serious
     - A native pseudo-resistor (nfet_05v0_nvt, W = 1, L = 25, gate on VREF)
       and 2 pF of MIM between VREF and the input pair. The tester waits for the
       time constant on that node after applying IBIAS.
     - toggle, ripple and psr benches at every corner; ``make crossings``
     - Met. TEST_EN kick 0.001 to 0.003 mV, ripple 0.013 to 0.034 mV, PSR at
       100 Hz -56.2 dB at ss (psr bench), where the 72 fF from SENSE to PB of
       R23 now adds most of the coupling. The change had its own review pass,
       R10 to R13; the buffer turning on is R15.
   * - R10
     - ss, 0 C, tester sequence of the plan: IBIAS applied, TEST_EN raised,
       ATEST read 10 ms later. Applying IBIAS lifts the buffer side of the RC
       13.6 mV above VREF, and it drains through about 3 Gohm with a time
       constant near 9 ms. The reading is 3.7 mV off at nominal and 1.8 to
       4.6 mV over 10 mismatch samples.
     - serious
     - The datasheet wait after applying IBIAS is 20 ms from 27 C up and 50 ms
       below 27 C, in place of the plan's 10 ms.
     - function bench, ATEST error at the datasheet wait, every corner
     - Met. 0.058, 0.155 and 0.057 mV at tt, ss and ff (function bench), with
       7 pF on SENSE (R23) and the wait from 27 C up raised to 30 ms. The 10 ms
       case was a scratch run of the review pass.
   * - R11
     - ss, 27 C, the tester's slope from readings at 27 C and 70 C. At a 10 ms
       wait the residual at 27 C is 0.15 mV and at 70 C none, a false slope of
       -3.4 uV/K, about 1.5 codes of the pick.
     - serious
     - The same 20 ms wait at 27 C, where the residual is under 0.01 mV.
     - tester bench at every corner (row tester_pick)
     - Met. The wait from 27 C up is 30 ms. With the buffer of R23, ATEST at
       ss, 27 C is within 1.1 uV of its settled offset at that wait (scratch
       run). The tester bench reads at the wait and averages 40 ms.
   * - R12
     - ss, 0 C, trim code stepped from 31 to 0 in test mode. ATEST lags VREF by
       6.4 mV after 10 ms and 1.4 mV after 20 ms.
     - minor
     - The datasheet gives a wait after each code change in test mode.
     - a transient bench that steps the code in test mode
     - Met. The waits are 30 ms from 27 C up and 80 ms below. The
       tester_sequence bench steps the code from 16 to 31, 0 and 16 and leaves
       0.078, 0.180 and 0.075 mV between ATEST and VREF at the wait at tt, ss
       and ff (own row tester_sequence_error, 4 mV). ATEST settles within
       0.5 mV of its reading 56.6 ms after the slowest step at ss.
   * - R13
     - tt, test mode, noise of ATEST - VREF: 24.6 uV rms below 100 Hz with the
       RC against 10.6 uV without it, about the kT/C of 2 pF.
     - minor
     - The tester averages each reading over at least 10 ms.
     - .noise in test mode
     - Met. With 7 pF, .noise in test mode (tester_sequence bench) estimates
       18.2, 19.5 and 12.1 uV rms of ATEST - VREF from 0.1 to 100 Hz at tt, ss
       and ff, and 14.3, 17.0 and 10.3 uV for a 10 ms mean. The tester now
       averages 40 ms, and its own .noise of ATEST at the reading (tester
       bench) gives 12.4 and 11.7 uV at 27 and 70 C at tt.
   * - R14
     - Trim bench with 16 mismatch samples a corner: every best code falls 3 to
       5 codes under the nominal one (3 to 6 at ss against 8, 9 to 13 at tt
       against 14, 16 to 21 at ff against 23), from the spread of the 32 M1
       fingers' VT in weak inversion, so code 0 sits about four sigma under the
       mismatch centre at ss.
     - serious
     - 18 base M2 units in place of 22, which centres the range on the
       samples, with the slope step allowed up to 5 uV/K. A project row holds
       the trimmed TC of 30 samples at tt, and a recorded run does all three
       corners.
     - ``make trim-mismatch``; rows tc_trimmed_mismatch and
       trim_range_mismatch (30 samples at tt)
     - Met. ``make trim-mismatch`` puts every sample's best code at 8 to 10
       (ss), 14 to 16 (tt) and 21 to 25 (ff), with trimmed TC of at most
       35.0, 26.7 and 22.0 ppm/C; the nominal best codes are 12, 18 and 27.
   * - R15
     - The tester applies IBIAS and TEST_EN together: VREF moves 0.42 mV on
       entry and 0.57 mV on exit at tt, 0.42 and 0.54 mV at ff, from the
       pair's turn-on and turn-off charge on SENSE driven into VREF through the
       pseudo-resistor. The old toggle bench kept IBIAS on across its edges.
     - serious
     - The toggle bench counts the tester's whole sequence and TEST_EN alone,
       each event from its own operating point. The input pair was W = 100,
       L = 1 (same area) and SENSE 5 pF in place of 2. Since R23 the pair is
       W = 33, L = 3, 72 fF from SENSE to PB returns its channel charge, and
       SENSE has 7 pF.
     - toggle bench at every corner (row toggle_kick)
     - Met. With the buffer of R23 the worst event is 0.077 mV at tt (exit),
       0.113 mV at ss (entry) and 0.153 mV at ff (exit), and 0.151 mV at ff,
       0 C, 2.0 V (toggle bench on the crossings), against 0.5 mV and the
       plan's 0.25 mV.
   * - R16
     - Ripple bench at tt with the VREF to VDD wire load raised from 0.5 to
       100 fF: 1.27 mV, so the ripple row fails at about 78 fF. A met5 VDD
       strap over the MIM array would couple about 214 fF.
     - serious
     - No VDD metal over the filter, VREF, VX or SENSE; a VSS shield where a
       route must cross; at most 40 fF from VDD to VREF in all.
     - extracted netlists of the drawn blocks; ripple and psr benches
     - Met on the macro extracted as one (``signoff run
       signoff/volpin_top.toml``): 0.010 fF from VDD onto VREF and 0.88 fF
       from the logic lines, 0.89 fF in all against 40 fF, and no capacitor
       from VDD, ON or ON_N onto SENSE. Ripple on the whole 0.030 to
       0.089 mV. Met5 sheets on VSS cover the whole macro, the filter and the
       buffer's MIM array included.
   * - R17
     - An extraction that merges M1's fingers into one device would share one
       mismatch draw and change the kit's corner factor from 1.95 to 1.26, about
       three codes of difference for a netlist reason alone.
     - serious
     - Every M1 finger and M2 unit is drawn as its own device with end dummies,
       and the extracted device list is compared with the schematic's.
     - ``signoff extract`` of volpin_core and volpin_trim against the schematic
     - Closed. No device is merged: 34 M1 devices (32 and two dummies) of
       W = 1, L = 0.22, 20 core units (18 and two dummies) and 39 trim units
       (31 and 8 dummies) of W = 7, L = 3. The upper native extracts as nine
       devices where the schematic has one of nf = 9 (design notes). The
       buffer's pair and mirror are two fingers each, listed so in the
       schematic, and every finger extracts as its own device with the
       schematic's diffusion (``signoff extract`` of volpin_buf).
   * - R18
     - The ripple source starts at VDD - 50 mV, so the settled value is read at
       the square wave's low level and a step is counted from there.
     - minor
     - None: the figure is conservative, and the layout budget is read
       against it.
     - ripple bench
     - Stands as found.
   * - R19
     - atest bench with 30 samples at ss, 70 C, 1.6 V: worst 3.58 mV on a
       systematic part of about 1.9 mV, about one die in a hundred over 4 mV.
     - minor
     - Lower systematic offset. The W = 100, L = 1 pair of R15 first, whose
       drain pull on its threshold opposed the mirror's residual. The
       two-stage buffer of R23 holds both mirror drains at one voltage.
     - ``make atest-mismatch``: 30 samples at ss_0C_1v60, ff_70C_2v00 and
       ss, 70 C, 1.6 V, worst at most 3 mV
     - Met. Worst 2.01 mV at ss_0C_1v60, 2.01 mV at ff_70C_2v00 and 2.02 mV at
       ss, 70 C, 1.6 V; systematic 0.076 to 0.081 mV at the three corners.
   * - R20
     - The tester bench fitted the model at each die's own corner, which
       production cannot do. With one card fitted at tt, 30 fixed-seed samples
       were picked 1 to 2 codes high at ss (33.5 to 51.5 ppm/C at the pick
       against 27.5 to 35.0 at the best code) and -2 to +1 codes off at ff.
       The buffer's offset fell by 0.36 to 0.49 mV from 27 to 70 C, differently
       at each corner, with a sigma of 37 uV under mismatch.
     - serious
     - One product card set (``make cards``) that the model bench holds against
       its own fit. The tester chooses or interpolates the card from the die's
       mid-code slope alone and takes the die's error against it as
       a + b/T through the two readings. The buffer's offset change comes
       down to a few uV (R23).
     - tester bench at every corner (own rows tester_pick_die and
       tester_tc_at_pick); ``make tester-production``, 30 samples a corner
       with seeded reading noise
     - Met. The nominal die of every corner is picked at its own best code
       (18, 12 and 27). Over 30 samples a corner with the product card set,
       28, 30 and 27 are picked exactly at tt, ss and ff and every one within
       one code, and the TC at the pick is at most 1.45, 0 and 3.75 ppm/C
       above the sample's own best. The budget expected 87, 88 and 84% exact.
   * - R21
     - At ss the toggle bench's record ends while VREF is still moving, so the
       whole excursion and its recovery were not shown there.
     - minor
     - A 100 ms record of the toggle deck at ss, outside the row.
     - ``make toggle-recovery``
     - Closed. With the buffer of R23, entering test mode at ss_0C_1v60 moves
       VREF by 0.113 mV within 1 ms and peaks at 0.167 mV 3.3 ms after the
       edge, and VREF is back within 0.05 mV 22.4 ms after it. Leaving test
       mode stays within 0.047 mV.
   * - R22
     - ``benches/trim_groups.sp`` held VX and VREF at 0.295 and 0.153 V, the
       typical operating point, at every corner.
     - minor
     - A second array at mid code under the core schematic settles VX and VREF
       at the corner's own operating point, and the array under test is held
       there.
     - trim_groups bench (row trim_ratio of ``signoff/volpin_trim.toml``)
     - Met. VX and VREF are 294.3 and 152.7 mV at tt, 300.9 and 156.9 mV at ss
       and 282.7 and 146.6 mV at ff, and the worst group error is 0.0067,
       0.0070 and 0.056%.
   * - V2-3
     - A 50 uV budget for the buffer's offset change is 1.16 uV/K over 43 K,
       half of the 1.9 to 2.6 uV/K step near the tt and ff best codes. With
       two 10 ms readings of 17 uV, a Monte Carlo gives 79% exact picks with
       no card residue and 53% with 50 uV.
     - serious
     - Offset change at most 10 uV at every corner and at sf and fs, sigma at
       most 10 uV. The production run draws seeded reading noise from .noise,
       and the exact-pick rate of the whole slope-error budget is computed
       beside the measured rate.
     - atest_drift bench (own rows buffer_drift and buffer_drift_spread);
       ``make atest-drift``; ``make tester-production``
     - Met. Offset change -1.1, -2.7, -0.1, +0.4 and -4.9 uV at tt, ss, ff,
       sf and fs, sigma 3.6, 4.5, 2.9, 3.4 and 3.6 uV over 30 samples, the
       largest single sample 10.7 uV at ss (``make atest-drift``).
   * - R23
     - Found while closing R20. The five-transistor follower held its offset
       still at 27 C only because two terms of about 1.25 mV cancelled there.
       Its mirror drains sat at 98 mV and at VREF, on the weak-inversion
       saturation edge, where 1 - exp(-VDS/phi_t) differs more as phi_t
       rises, and the L = 1 pair's drains sat at 0.53 V and VREF. The spread
       came from the mirror's VT mismatch, referred to the input by a
       gm_n/gm_p that fell from 1.16 to 1.06 over 27 to 70 C.
     - serious
     - The buffer is the PMOS-input five-transistor OTA with a second stage: ten
       nfet units at the mirror's W/L and current hold both mirror drains and
       both pair drains at one VGS, with 4.8 pF of Miller capacitance. The pair
       is W = 33, L = 3, whose gm/ID falls with temperature as the mirror's
       does, 72 fF from SENSE to PB returns its channel charge, SENSE has
       7 pF and the pseudo-resistor is L = 12.5, which halves its junction
       leak's drop. This departs from the specification's five-transistor
       follower, whose output device at VDS = VREF cannot hold the budget.
     - atest_drift, atest, toggle, stability, tester_sequence, function,
       ripple, psr and startup benches at every corner; ``make crossings``;
       ``make atest-mismatch``
     - Met. Phase margin 62.7 to 66.8 deg (61.5 deg at the crossings), ATEST
       error 0.076 to 0.081 mV, worst kick 0.153 mV, PSR at 100 Hz -56.2 dB
       at ss against -61.6 dB before. The buffer draws 7 uA from VDD in test
       mode, besides the 1 uA into IBIAS.
   * - R24
     - The tester's rows in CI trimmed only the three nominal dies, each of
       which took its own card (share 0.993 to 0.996), so both rows read 0
       by construction. The straight-line error model, which picked 5 of 30
       ss samples a code high, would have passed them.
     - serious
     - The nominal-die rows are gone. ``signoff/volpin_skew.toml`` trims 30
       mismatch samples at fs: every pick within one code of the die's own
       best (tester_pick_die), and the TC at the pick within 5 ppm/C of the
       die's best on at least 27 of 30 (tester_tc_at_pick, a yield). The
       same run trims each die without the fs card (V2-7).
     - ``signoff run signoff/volpin_skew.toml``
     - Met. ``signoff run signoff/volpin_skew.toml`` ends SIGNOFF PASS on
       signoff's fixed seeds: 27 of 30 fs samples picked exactly and all 30
       within one code, and 29 of 30 (0.967) within 5 ppm/C of their own
       best (worst 5.24 ppm/C above). These seeds are an in-sample
       regression; the score is ``make tester-production``'s.
   * - R25
     - The card choice's constants and the a + b/T error model were chosen on
       the 30 fixed seeds that ``make tester-production`` then scored (85 of
       90 exact). On another draw 72 of 90 were exact and two samples lay
       5.15 and 5.58 ppm/C above their own best. The three corners shared each
       sample's mismatch pattern and noise draw.
     - serious
     - Constants are fitted by ``make tester-fit`` on seeds 7101, 7202, 7303,
       7404 and 7505 (tt, ss, ff, sf, fs) and scored by ``make
       tester-production`` on 8101 to 8105, all named in the Makefile, which
       stops if two coincide. The reading noise is seeded with the corner too
       (V2-9). The fixed seeds of CI are called in-sample.
     - ``make tester-production``
     - Met. On the scoring draw 125 of 150 samples are picked exactly (26, 26,
       22, 25 and 26 at tt, ss, ff, sf and fs), all 150 within one code, and
       3 lie more than 5 ppm/C above their own best, against 3.5% that the
       budget expects. The constants came from the fitting draw alone.
   * - R26
     - The card was chosen from the mid-code slope alone, so the set spanned
       one process axis. The nominal fs die was picked at 22 against its best
       20 (40.9 against 31.6 ppm/C), its 30 samples all 1 to 2 codes high,
       and 7 of 30 sf samples were refused as outside the set.
     - serious
     - Five cards (tt, ss, ff, sf and fs, ``make cards``), tabled at the
       tester's supply of 1.8 V, and the card chosen from the slope and the
       level at 27 C together (V2-5, V2-6).
     - ``make tester-production``; ``make cards-skewed`` for the sf and fs
       cards against the transistors
     - Met. No sample of the scoring draw is refused, and every sf and fs
       sample is picked within one code (25 and 26 of 30 exactly); the nominal
       fs die is picked at its best code 20 (31.6 ppm/C). The sf and fs cards
       lie within 0.025 and 0.060 mV of the transistors (``make
       cards-skewed``).
   * - R27
     - The kit draws MOS mismatch through the threshold alone. The W/L = 11
       pair cancels a mirror threshold mismatch's drift but leaves a
       current-factor mismatch drifting by its share of the pair's ID/gm
       change, 6.3 uV per 0.1% of one device at tt.
     - serious
     - ``make atest-drift-beta`` measures the drift's sensitivity to each
       mirror and pair device's current factor. The budget takes twice the
       kit's oxide term as the current-factor coefficient (0.689 %um nfet,
       0.889 %um pfet). A flatter ID/gm lost more threshold cancellation than
       it saved, so the pair (40/3.65) and mirror (24.5/9.8) grew by half at
       their W/L. The production summary adds the term to the buffer sigma.
     - ``make atest-drift-beta`` at tt, ss and ff
     - Met. Sensitivity 6.25 to 6.49 uV per 0.1% on each of the four devices.
       Drift sigma 8.33, 8.68 and 8.21 uV at tt, ss and ff with both terms
       (3.02, 4.18 and 2.37 from threshold, 7.76, 7.61 and 7.86 from the
       current factor), and 8.15, 8.35 and 8.12 uV on ``--seed 2``.
   * - R28
     - The 72 fF from SENSE to PB followed VDD in normal mode: PSR at 100 Hz
       was -57.0, -56.2 and -73.9 dB at tt, ss and ff. With it removed, the
       pair's gate-to-well coupling still held ss at -60.7 dB.
     - serious
     - The cancelling charge comes from a new node PC, sunk from IBIAS in
       test mode and held by 0.24 pF otherwise (53 fF from SENSE), and the
       pair sits in a well of its own, NW, fed by a pfet diode and held by
       8 pF.
     - psr and toggle benches at every corner; toggle bench at the crossings
     - Met. PSR at 100 Hz -91.8, -83.6 and -87.8 dB, worst kick 0.098, 0.090
       and 0.132 mV (0.178 mV at ff, 0 C, 2.0 V). The source junction of the
       pair stays reverse-biased by 65 mV at ss, 70 C, 1.6 V in the
       schematic, which has no well-to-substrate junction; the drawn well's
       leakage is still to be checked against it.
   * - R28a
     - Minor items of the same review. The reading noise was integrated from
       0.1 Hz while the readings lie minutes apart. A comment said the straight
       line overstates the die's error below 27 C, where it understates it.
       The bench read each die at its corner's supply, while a tester reads
       every die at one supply.
     - minor
     - The noise is integrated from 1/600 s, the oven change assumed between
       the readings. The comment is mended. Every die is read at 1.8 V and
       the cards are tabled there.
     - tester bench
     - Closed. The tester bench integrates each reading's noise from
       1/600 s and reads every die at 1.8 V, where all five cards are
       tabled (``make tester-production``: 13.1 to 16.8 uV rms at 27 C over
       the corners' samples), and the comment in ``volpin/tester.py`` says
       that a straight line understates the error below 27 C.
   * - V2-5
     - Mismatch moves a die by about (+6.5 uV/K, -2.7 mV), 0.29 of the fs-ss
       edge. Placed at its raw readings, the mean fs sample blends 0.74 fs and
       0.29 ss, the blend absorbs the a + b/T term, and its curvature gap
       picks it 0.5 to 0.65 code high.
     - serious
     - The die is placed at its readings less the mean shift fitted on the
       fitting draw (+7.24 uV/K and -2.20 mV, sigmas 2.10 uV/K and 2.30 mV),
       in units of those sigmas. A unit test puts a die at a card plus the
       shift and gets that card back.
     - ``make tester-fit``; ``make tester-production``; tests/test_choice.py
     - Met. Every sample of the scoring draw is picked within one code at all
       five corners, and the fs samples, once picked 1 to 2 codes high, are
       picked exactly on 26 of 30 with misses on both sides (three low, one
       high).
   * - V2-6
     - With raw readings every ss and sf sample and half the fs samples lie
       outside the hull. Extrapolating a triangle absorbs a + b/T again,
       a bound along the slope refuses about 6 of 30 sf dies, and weights
       solved on the flat ff-tt-ss triangle blow up.
     - serious
     - A Delaunay triangulation in sigma units joins tt to the hull corners.
       A die outside takes the nearest hull point in sigmas and is never
       extrapolated. The refusal bound is the same distance, 16 sigmas, the
       farthest die of the fitting draw (fs without its card, 10.0) plus five
       sigmas of the pooled scatter (1.19).
     - tests/test_choice.py; ``make tester-production``
     - Met. The farthest sample of the scoring draw lies 2.11 sigmas outside
       the hull (fs), 16, 20, 17 and 21 of 30 lie outside at ss, ff, sf and
       fs, and none is refused. Without the fs card none of the fs samples is
       refused either. Unit tests put a die outside each edge, on the thin
       triangle and beyond the bound in slope, level and both.
   * - V2-7
     - The planned CI cases could not fail on V2-5: nominal dies sit on their
       own cards, and tt samples see little of the two-dimensional effect.
     - serious
     - CI trims 30 mismatch samples at fs, and trims each of them again
       without the fs card, recording the pick and the blended card's
       curvature-gap error in uV/K.
     - ``signoff run signoff/volpin_skew.toml`` (rows tester_loo_pick_die and
       tester_loo_gap_error, recorded)
     - Met. The same run records each fs sample trimmed without the fs card:
       none exact, 19 of 30 within one code and 11 two codes off (worst
       14.1 ppm/C above the die's best), with a curvature-gap error of the
       blend of +3.10 to +3.65 uV/K. The five-card set is kept for that
       reason.
   * - V2-8
     - A pick one code off costs c(1 - 2f), so reading noise alone puts 0.1
       to 4% of dies past 5 ppm/C, and a 30-sample row on every die would fail
       a fifth to a half of changes for no fault.
     - serious
     - The TC at the pick is a yield. ``tc_excess_rate`` computes the share
       past 5 ppm/C from the slope-error budget, and the CI row allows the
       count that a procedure at that rate exceeds with under 2% chance
       (27 of 30 at fs). Within one code stays on every die.
     - ``make tester-production`` (rate measured beside the budget's);
       row tester_tc_at_pick
     - Met. The budget's share past 5 ppm/C is 4.4, 3.9, 2.7, 2.8 and 3.6% at
       tt, ss, ff, sf and fs, with the card's error counted in the tilt that
       the box-method TC sees; 1, 0, 1, 1 and 0 of 30 are measured past it,
       within the 4, 4, 3, 3 and 4 that the budget allows. The CI row holds
       29 of 30 at fs.
   * - V2-9
     - The noise draw was seeded from the sample and temperature alone, and
       signoff's fixed seeds gave every corner the same mismatch pattern, so
       150 samples were 30 draws seen five times.
     - serious
     - The noise draw takes the corner (CRC-32 of its name) as well, and each
       corner has a fitting and a scoring seed of its own.
     - tests/test_tester_bench.py; ``make tester-production``
     - Closed. No two corners or draws share a seed (the Makefile checks),
       and a test draws different noise for two corners of one sample.
   * - V2-1
     - The branch as first sized, 0.5% of I_core at 70 C falling tenfold to
       0 C, leaves a bow of 45 uV against caps of 150 to 312 uV, so it
       removes only 15 to 30% of the cap. A junction to the substrate has the
       wrong sign.
     - serious
     - The branch is sized from its bow. ``curvature_target`` of
       ``volpin/sizing.py`` gives the share at 70 C for the branch's own
       shape, and the branch is a p+ drain comb in a well switched to VX with
       a native copy of M3A beside it, feeding VREF from VX.
     - ``make curvature-branch``
     - Met on the nominal die. In the macro, with the drawn branch extracted,
       the residual cap is 1.40, 1.31 and 1.31 ppm/C at tt, ss and ff (trim
       bench, own row curv_residual_cap), with shares of 5.60, 6.55 and 5.08%
       at 70 C against targets of 5.84, 6.59 and 5.38% (curvature bench). On
       30 mismatch samples 3 at each corner lie above 4 ppm/C (``make
       trim-mismatch``). The comb's leakage has no corner or mismatch in the
       kit, and 21% off its model puts ss past 4 ppm/C.
   * - V2-2
     - The branch's own slope moves every best code down, the ss code from
       12 to about 6, and mismatch samples to the range floor.
     - serious
     - The mode is recentred. Two forms are measured: 6 base M2 units behind
       a drain switch gated by CURV_N, or 6 extra M1 fingers switched in by
       CURV.
     - ``make trim-mismatch`` in both modes; trim_range_mismatch
     - Closed. Six M1 fingers switched in with the branch recentre the mode,
       which leaves the drawn core as it is and lets the tester see their
       mismatch in its two-mode readings. The nominal best codes are 18, 10
       and 27 at tt, ss and ff against 18, 12 and 27 in the normal mode (trim
       bench), and on 30 samples at each corner they lie at 12 to 16, 6 to 9
       and 20 to 25 (``make trim-mismatch``), inside 2 to 29. CI holds the tt
       samples of both modes (trim_range_mismatch).
   * - V2-4
     - Two readings see the branch's chord from 27 to 70 C, while the best
       code needs its mean slope, so a die whose branch leaks 18% more than
       the card's is picked 0.35 code off at ss, and a 3 sigma die a whole
       code.
     - serious
     - In the curvature mode the tester reads ATEST at each temperature with
       CURV_EN low and then high, and the difference scales the card's
       branch term.
     - ``make tester-production`` in the curvature mode
     - Met. The tester splits each card's mode step into the fingers' step
       and the branch's term and scales each to the die's own steps at 27 and
       70 C. ``make tester-production CURV=1`` puts every sample's TC at the
       pick at 24.3 ppm/C or less at the five corners against the plan's
       25 ppm/C, with 147 of 150 samples within one code and none refused.
       The margin is thin at ff and fs, where 2 and 1 samples are picked two
       codes off.
