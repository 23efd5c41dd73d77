# Volpin

Volpin is a nanowatt voltage reference hard macro in SKY130 for the always-on
motion-wake comparator of an image-sensor chip. It gives a trimmed VREF of about
150 mV from a few nanowatts on the 1.6 to 2.0 V rail that the sensor's digital
readout also switches, over 0 to 70 C. The production tester reads VREF through
a test buffer on ATEST and picks a 5-bit trim code, which host fuses then drive
on TRIM[4:0]. A curvature-compensation mode, selected by CURV_EN from the same
fuses, flattens the trimmed TC from 14 to 28 ppm/C to 2.4 to 5.3 ppm/C at the
nominal dies. The pins, operation and every figure are in `doc/datasheet.rst`.

The core is the leakage-biased three-transistor self-cascode reference in its
PSR-enhanced form, after "Temperature-Compensated Subthreshold CMOS Voltage
References for Ultra-Low Power Applications" (sections 3.3.2 to 3.3.5). M1
(nfet_01v8) sits under M2 (nfet_01v8_lvt units), both gates on VX, and a
stacked pair of natives at zero gate-source voltage feeds VX with their leakage.
VREF sits near the threshold difference of the two devices, and the number of
M2 units sets its slope against temperature.

```
             VDD
              |
       M3B ===|  native, VGS = 0, 9 x W3A
       M3A ===|  native, VGS = 0
              |
              VX <------------------ EN[4:0] ----+
              |   (gates of M1 and M2)           |
       M2  ===|=== volpin_trim (31 units)   volpin_ctrl <-- TRIM[4:0], TEST_EN,
              |=== volpin_curv <-- CURV, CURV_N -+          CURV_EN
              |                                  | ON, ON_N
             VREF --+-- volpin_filter            v
              |     +--------> volpin_buf ---> volpin_tgate ---> ATEST
       M1  ===|                    ^ IBIAS (1 uA from the tester)
              |
             VSS
```

## Blocks

| cell | file | contents |
|---|---|---|
| volpin_core | spice/volpin_core.spice | M1, the 18 base M2 units and the native pair; drawn |
| volpin_trim | spice/volpin_trim.spice | 31 M2 units in groups of 1, 2, 4, 8 and 16 behind drain switches (written by spice/gen_trim.py); drawn |
| volpin_filter | spice/volpin_filter.spice | cap_mim_m3_1 array on VREF; drawn |
| volpin_buf | spice/volpin_buf.spice | two-stage PMOS-input follower biased from IBIAS, behind a native pseudo-resistor and 7 pF, its input pair in a well of its own; drawn |
| volpin_tgate | spice/volpin_tgate.spice | transmission gate to ATEST; drawn |
| volpin_ctrl | spice/volpin_ctrl.spice, rtl/volpin_ctrl.sv | trim, gate and mode drivers in sky130_fd_sc_hd cells; drawn from the kit's cells |
| volpin_curv | spice/volpin_curv.spice | curvature branch from VX into VREF (a p+ drain comb in a well switched to VX and a native leaker), six M1 fingers switched in with it, and the switched MIM that cancels its kick; drawn |
| volpin | spice/volpin.spice | top level, with the wire loads between blocks from the drawn macro's extraction; drawn |

`layout/volpin_layout.py` draws every block and the hard macro `volpin` with
klayout.db into `build/gds/`, and Magic writes the macro's LEF into
`build/lef/volpin.lef` (`make gds lef`); no GDS or LEF is committed.
`doc/layout.png` shows the whole macro. Each block has its own configuration
of kind analog (`signoff/volpin_core.toml`, `volpin_trim.toml`,
`volpin_filter.toml`, `volpin_curv.toml`, `volpin_buf.toml`,
`volpin_tgate.toml`, `volpin_ctrl.toml`) with DRC, LVS, extraction and one row
on that block alone, and the macro's benches simulate their extracted
netlists. `signoff/volpin_top.toml` signs off the macro as the integrator
places it: DRC, LVS, extraction and LEF of the whole, the ripple bench on the
whole extracted as one, the plan's coupling budgets read from that extraction,
and the area. The macro is 196.6 x 142.8 um (0.0281 mm2); its outline and pin
positions are in the datasheet.

The test buffer is the specification's PMOS-input five-transistor OTA with a
second stage added. The production tester takes VREF's slope from two readings
of ATEST, and the five-transistor follower, whose output device sits at
VDS = VREF, changed its offset by 0.36 to 0.49 mV between 27 and 70 C. The
second stage holds both mirror drains and both pair drains at one voltage, and
the offset now changes by under 5 uV (design review R23, design notes). The
pair's turn-on charge is returned to SENSE from a node that is sunk from IBIAS
in test mode and held by a capacitor otherwise, and the pair sits in its own
well behind a pfet diode and 8 pF, so that VDD reaches neither SENSE nor VREF
in normal use (R28). The pair (40/3.65) and mirror (24.5/9.8) are sized so that
the drift's sigma stays within 10 uV with the current-factor mismatch that the
kit does not draw (R27).

## Control logic

`volpin_ctrl` is combinational (EN = TRIM, ON = TEST_EN, ON_N = not TEST_EN)
and is written in `rtl/volpin_ctrl.sv`. The macro simulates the hand netlist
`spice/volpin_ctrl.spice`, whose inverters are the kit's low-leakage
clkinvlp cells, and the logic bench proves it equivalent to the netlist that
the stock flow synthesises from the RTL. The layout script places the hand
netlist's kit cells in one row with their taps, and LVS ties the drawn cell
to that netlist. We draw it so rather than take the flow's routed GDS,
because the macro's power and kick rows were sized on the hand netlist: its
clkinvlp stages leak about 30 times less than a buf_1 stage, and its ON and
ON_N drivers are matched, while the flow's netlist (below) leaves EN as wires
from the TRIM pins and drives ON and ON_N through standard buffers. The same bench runs the
self-checking testbench `tb/volpin_ctrl_tb.sv` (every one of the 64 input
vectors, and a power-up test that fails on any x or z output) on the RTL, on
the hand netlist and on the synthesised netlist, the last two with the kit's
functional cell models.

`flow/run_flow.py` takes the RTL through the kit's stock OpenROAD flow on
sky130hd with `flow/config.mk` and `flow/volpin_ctrl.sdc`. The flow repairs
against the kit's ss (-40 C, 1.60 V) and ff (-40 C, 1.95 V) Liberty, with a
virtual clock of 10 ns, 2 ns input and output delays and a 5% derate on cells
and nets. The flow bench reads the routing and antenna violations from the
flow's own reports and times the routed database with its extracted
parasitics in OpenSTA, one Liberty corner at a time. The routed result holds
4 cells of 33.8 um2 besides the well taps (flow bench). The flow removes the
synthesised EN buffers, so EN is a wire from the TRIM pins there, and TEST_EN
reaches ON and ON_N through three buffers and an inverter.

## Results

From `signoff sim` of each bench at the three corners of
`signoff/volpin.limits.toml` on the sources of this version (the same decks that
`signoff run signoff/volpin.toml` runs), and from the
make targets named. "extracted" means that every block (core, trim array,
filter, curvature branch, buffer, gate and control logic) is its extracted
netlist, joined by the wire loads that the macro's own extraction gives.
The rows below are the normal mode's. The model_match row
compares the Verilog-A model with a run of that macro. Worst over the three
corners unless the row names one. `doc/datasheet.rst` gives every corner.

On this version `signoff run signoff/volpin.toml` ends SIGNOFF PASS in CI
(`.ci/run` on a clean clone), with 41 of 41 rows met beside the recorded and
stretch rows, in both modes, and the 4 planted faults caught.
`signoff/volpin_skew.toml`, the tester on 30 fs samples, ends SIGNOFF PASS
with both its rows met, the seven blocks' configurations each end SIGNOFF
PASS, and `signoff/volpin_top.toml`, the macro extracted as one, ends SIGNOFF
PASS with its six rows met and its planted fault caught.

| row | limit | figure | where | source |
|---|---|---|---|---|
| function_tt, VREF at code 16 | 60 to 250 mV | 152.7 mV | tt | extracted, function bench |
| function, VREF at code 16 | 60 to 250 mV | 146.6 to 156.8 mV | ff, ss | extracted, function bench |
| core_power | at most 4 nW | 2.50 nW | tt | extracted, power bench |
| tc_trimmed, box method at the best code | at most 150 ppm/C | 27.9 ppm/C | ss | extracted, trim bench |
| tc_trimmed_stretch | at most 60 ppm/C (stretch) | 27.9 ppm/C | ss | extracted, trim bench |
| tc_trimmed_mismatch, 30 samples (own row) | at most 150 ppm/C | 29.2 ppm/C | tt | extracted, trim bench |
| trim_range_mismatch, 30 samples (own row) | best code 2 to 29 | 12 to 17 | tt | extracted, trim bench |
| vref_spread, sigma over mean, 30 samples | at most 3% | 1.19% | tt | extracted, dc bench |
| psr_100hz | at most -35 dB | -69.6 dB | ss | extracted, psr bench |
| ripple | at most 1 mV | 0.079 mV | ff | extracted, ripple bench |
| line_stretch | at most 1 %/V (stretch) | 0.00012 %/V | ff | extracted, dc bench |
| settle | at most 50 ms | 23.71 ms | ss | extracted, startup bench |
| atest_error | at most 4 mV | 0.082 mV | ss | extracted, atest bench |
| atest_error_mismatch, 30 samples | at most 4 mV | 1.88 mV | tt | extracted, atest bench |
| tester_sequence_error, ATEST at the code-change wait (own row) | at most 4 mV | 0.231 mV | ss | extracted, tester_sequence bench |
| toggle_kick | at most 0.5 mV | 0.115 mV | ff | extracted, toggle bench |
| buffer_drift, ATEST - VREF from 27 to 70 C at code 16 (own row) | at most 10 uV | 2.6 uV | ss | extracted, atest_drift bench |
| buffer_drift_spread, sigma of 30 samples (own row) | at most 10 uV | 3.2 uV | tt | extracted, atest_drift bench |
| buffer_stability | at least 45 deg | 60.2 deg | ff | extracted, stability bench |
| sizing_check, recorded | none | -11.8% | tt | extracted, sizing bench |
| core_vref (volpin_core alone) | 80 to 250 mV | 129.02 to 142.94 mV | ff, ss | extracted, `signoff run signoff/volpin_core.toml` |
| trim_ratio (volpin_trim alone) | at most 1% | 0.056% | ff | extracted, `signoff run signoff/volpin_trim.toml` |
| filter_cap (volpin_filter alone) | 5.28 to 8.96 pF | 6.14 to 7.66 pF | ff, ss | extracted, `signoff run signoff/volpin_filter.toml` |
| buf_offset (volpin_buf alone), \|OUT - VIN\| at 150 mV (own row) | at most 1.5 mV | 0.081 mV | ss | extracted, `signoff run signoff/volpin_buf.toml` |
| tgate_ron (volpin_tgate alone), A at 250 mV and at VDD - 0.1 V (own row) | at most 30.9 kohm | 6.71 kohm | ss | extracted, `signoff run signoff/volpin_tgate.toml` |
| ctrl_idle (volpin_ctrl alone), supply current with the inputs all low and all high (own row) | at most 100 pA | 7.3 pA | ff | extracted, `signoff run signoff/volpin_ctrl.toml` |
| model_match | at most 1 mV | 0.035 mV | ss | model against extracted, model bench |
| card_match, product card against the transistors (own row) | at most 1 mV | 0.035 mV | ss | product card and extracted, model bench |
| card_offset_change, product card against its corner's fit (own row) | at most 10 uV | 0.13 uV | ss | model bench |
| tester_pick, recorded (nominal dies) | none | -3, -2 and 0 codes | tt, ss, ff | product cards and extracted, tester bench |
| tester_pick_die, pick minus the die's own best code, 30 samples (own row) | -1 to 1 codes | -1 to 1 codes | fs | product cards and extracted, tester bench, `signoff/volpin_skew.toml` |
| tester_tc_at_pick, share of 30 samples within 5 ppm/C of their own best (own row) | at least 0.9 | 0.967 | fs | product cards and extracted, tester bench, `signoff/volpin_skew.toml` |
| tester_loo_pick_die, the same without the fs card, recorded | none | 1 to 2 codes | fs | product cards and extracted, tester bench, `signoff/volpin_skew.toml` |
| tester_loo_gap_error, curvature gap of the blend less the die's, recorded | none | 3.26 to 3.85 uV/K | fs | product cards and extracted, tester bench, `signoff/volpin_skew.toml` |
| logic_bench | 0 failures | 0 | no corners | RTL, hand and synthesised netlists, logic bench |
| flow_violations | 0 | 0 | no corners | routed control logic, flow bench |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 4.076 ns, 4.034 ns (hold) | ss, ff Liberty | routed control logic, flow bench |

The curvature mode (CURV_EN high) holds every row above in its own rows, run
with `--at curv=1`, and has rows of its own. From `signoff sim` of each bench
at the three corners with every block extracted:

| row (curvature mode) | limit | figure | where | source |
|---|---|---|---|---|
| curv_residual_cap, box TC with the slope trimmed continuously | at most 4 ppm/C | 1.40 ppm/C | tt | extracted, trim bench |
| curv_tc_best, box method at the best code | at most 15 ppm/C | 5.25 ppm/C | ff | extracted, trim bench |
| curv_added_power, CURV high less low | at most 0.3 nW | 0.079 nW | tt | extracted, curvature bench |
| curv_off_share, branch current with CURV low at 70 C | at most 3% | 0.026% | ss | extracted, curvature bench |
| mode_kick, VREF past either value at a CURV_EN edge | at most 0.5 mV | 0.086 mV | ss | extracted, mode_toggle bench |
| mode_settle, within 0.5 mV after a CURV_EN edge, recorded | none | 3.48 ms | ss | extracted, mode_toggle bench |
| function_curv | 60 to 250 mV | 143.2 to 153.0 mV | ff, ss | extracted, function bench |
| core_power_curv | at most 4 nW | 2.58 nW | tt | extracted, power bench |
| psr_100hz_curv | at most -55 dB | -83.2 dB | ss | extracted, psr bench |
| ripple_curv | at most 1 mV | 0.040 mV | ff | extracted, ripple bench |
| line_stretch_curv | at most 1 %/V (stretch) | 0.00028 %/V | ff | extracted, dc bench |
| settle_curv | at most 50 ms | 22.3 ms | ss | extracted, startup bench |
| atest_error_curv | at most 4 mV | 0.082 mV | ss | extracted, atest bench |
| toggle_kick_curv | at most 0.5 mV | 0.110 mV | ff | extracted, toggle bench |
| model_match_curv | at most 1 mV | 0.056 mV | ss | model against extracted, model bench |
| card_match_curv (own row) | at most 1 mV | 0.056 mV | ss | product card and extracted, model bench |
| tc_trimmed_mismatch, 30 samples (own row) | at most 150 ppm/C | 8.68 ppm/C | tt | extracted, trim bench |
| trim_range_mismatch, 30 samples (own row) | best code 2 to 29 | 12 to 16 | tt | extracted, trim bench |
| vref_spread_curv, sigma over mean, 30 samples | at most 3% | 1.21% | tt | extracted, dc bench |
| atest_error_mismatch_curv, 30 samples | at most 4 mV | 1.88 mV | tt | extracted, atest bench |
| tester_sequence_error (own row) | at most 4 mV | 0.206 mV | ss | extracted, tester_sequence bench |
| buffer_drift (own row) | at most 10 uV | 2.4 uV | ss | extracted, atest_drift bench |
| buffer_drift_spread, sigma of 30 samples (own row) | at most 10 uV | 3.2 uV | tt | extracted, atest_drift bench |
| tester_pick_curv, recorded (nominal dies) | none | -4, -3 and 1 codes | tt, ss, ff | product cards and extracted, tester bench |
| volpin_curv alone, curv_off_share | at most 3% | 0.013% | ss | extracted, `signoff run signoff/volpin_curv.toml` |

The macro extracted as one, from `signoff run signoff/volpin_top.toml` (the
ripple bench on the whole at the three corners in both modes, and the coupling
bench, which reads the same netlist):

| row (macro) | limit | figure | where | source |
|---|---|---|---|---|
| top_ripple, VREF under the 100 mV, 50 MHz ripple on VDD | at most 1 mV | 0.089 mV | ff, normal mode | macro extracted, ripple bench |
| top_supply_vref, capacitance onto VREF from VDD and every logic line | at most 40 fF | 0.89 fF | one extraction | macro extracted, coupling bench |
| top_vdd_sense, capacitance from VDD onto SENSE | at most 2 fF | 0 fF | one extraction | macro extracted, coupling bench |
| top_on_sense, top_on_n_sense, from ON and ON_N onto SENSE | at most 2 fF each | 0 fF | one extraction | macro extracted, coupling bench |
| top_area, the macro's outline | at most 30,000 um2 | 28,081 um2 | 196.6 x 142.8 um | LVS of the macro |

The stability bench drives the buffer alone from 0.15 V, which stands for the
VREF of both modes, so buffer_stability has no second row. Left off, the
branch moves the normal mode's best-code TC from 19.7 to 20.7 ppm/C at tt and
by under 0.6 ppm/C at ss and ff (curvature bench), and its switch gated from
CURV_N couples the supply into VREF, which holds the PSR at 100 Hz at ss to
-69.6 dB against -83.6 dB before the branch joined the macro.

Runs outside CI. `make tester-production` (both modes), `make atest-mismatch`,
`make atest-drift`, `make toggle-recovery`, `make crossings` and `make gmin`
ran on this version with every block extracted. `make trim-mismatch` ran
before the buffer, gate and logic were drawn, with the core, trim array,
filter and branch extracted; CI's tt samples, the only ones of that target
that CI repeats, give the same figures on this version. `make
atest-drift-beta`, which patches the buffer's schematic and simulates it in
place of the drawn buffer, ran before the branch joined the macro:

- `make trim-mismatch` puts every sample's best code at 6 to 10 (ss), 12 to 17
  (tt) and 19 to 25 (ff) in the normal mode, with a worst trimmed TC of
  39.2 ppm/C (ss), and at 6 to 9, 12 to 16 and 20 to 25 in the curvature mode,
  with a worst trimmed TC of 11.0 ppm/C (ss) and a residual cap above 4 ppm/C
  on 3 of 30 samples at each corner (worst 6.27 ppm/C, ff).
- `make atest-mismatch` gives a worst ATEST error of 1.88 mV at ss, at ff and at
  ss, 70 C, 1.6 V, in both modes.
- `make atest-drift` gives a buffer offset change from 27 to 70 C of -0.9,
  -2.6, +0.1, +0.5 and -4.6 uV at tt, ss, ff, sf and fs, with a sigma of 3.2,
  4.4, 2.5, 3.4 and 3.0 uV over 30 samples (largest sample 8.9 uV, fs), from
  threshold mismatch, which is all that the kit draws.
- `make atest-drift-beta` adds the current factor that the kit leaves out:
  6.3 to 6.5 uV of drift per 0.1% on each pair and mirror device, and a drift
  sigma of 8.3, 8.7 and 8.2 uV at tt, ss and ff with both terms.
- `make tester-production` trims 30 samples at each of the five corners tt,
  ss, ff, sf and fs with the product card set and seeded reading noise, on a
  draw of its own (seeds 8101 to 8105) that fitted none of the procedure's
  constants; `make tester-fit` fits those on seeds 7101 to 7505. In the
  normal mode it picks each sample's own best code on 22, 25, 21, 26 and 23
  of 30 and within one code on all 150, refuses none, and puts 3 of 150 more
  than 5 ppm/C above their own best (worst 8.1 ppm/C, tt), against a share of
  2.5 to 5.4% that the slope-error budget expects at each corner and at most
  5% that the procedure aims at; tt misses that aim (see `signoff/pending`).
  `make tester-production CURV=1` trims the same samples in the curvature
  mode from both modes' readings: 110 of 150 exact, 147 within one code, none
  refused, and a TC at the pick of at most 24.3 ppm/C (fs) against the plan's
  25 ppm/C for this mode, with the samples' own best at 1.4 to 9.4 ppm/C.
- `make toggle-recovery` records the whole VREF excursion at ss: entering test
  mode with ATEST held from VDD through 10 Gohm peaks at 0.124 mV and is back
  within 0.05 mV after 19.4 ms, and an exit stays within 0.04 mV.
- `make crossings` and `make gmin` are recorded in the datasheet.

`signoff/pending` lists every row and part that is still open, with its reason. In
this version it holds one row, production_budget_tt.

## Verilog-A model

`model/volpin.va` models the macro for a top level of your own. VREF follows
eq. (3.31) of the thesis, extended with the n1 - n2 term in ln(I_core), the code's
S2 (18 base units plus the code), a second-order term in VT1 - VT2 and a line
term. VREF drives its DC value through I_core/(n_out phi_t) with C_VREF and a
capacitance from VDD, which are fitted at 100 Hz. The test buffer is a follower
whose offset is a parabola in temperature, with an output conductance that
scales with the current into IBIAS, behind a switch of fixed on-resistance
closed by TEST_EN. The trim, TEST_EN and CURV_EN pins switch at VDD/2. Power-up
and noise are not modelled.

With CURV_EN high the model adds the curvature branch. The six switched M1
fingers raise S1 by their W/L (`s1_curv`), I_core steps by `i_core_curv`, and
M2 carries (1 - x) I_core, so VREF rises by phi_t ln(1/(1 - x))/B'. The branch
current x I_core is the comb's leakage, i_comb exp(e_comb (1/phi_t(tref) -
1/phi_t)), plus the native leaker's, i_native exp(e_native (1/phi_t(tref) -
1/phi_t) - VREF/phi_t), whose source sits on VREF. The model solves x and VREF
together by four passes of substitution.

`make model` compiles it with OpenVAF into `build/model/volpin.osdi`. The model
bench fits the card at each corner from block runs (reference and curvature
branch at codes 0, 8, 16, 24 and 31 over 0 to 70 C in both modes, two supplies,
buffer and switch at 0, 27 and 70 C, and an .ac run) and writes it to its run
folder as `volpin_model.spice`, beside `model_codes.csv`. The branch's laws are
fitted to its own current, and `s1_curv` is read from the branch's netlist. The production tester uses the product card set
`model/volpin_cards.spice` instead, one card for each of tt, ss, ff, sf and fs, which `make cards`
writes from the same fit and the model bench holds each corner's fit against
(rows card_match and card_offset_change). In ngspice, load the library and swap
the macro's X line for an N line with the same pins:

```
.include volpin_model.spice
Nvolpin vdd vss trim0 trim1 trim2 trim3 trim4 test_en curv_en ibias vref atest volpin_model
.control
pre_osdi build/model/volpin.osdi
.endc
```

An `osdi build/model/volpin.osdi` line in `.spiceinit` does the same as
`pre_osdi`. The bench then runs the whole macro on transistors at all 32 codes at
0, 27 and 70 C, which no fit point comes from, in the mode that the run sets
(`--at curv=1` for the curvature mode).

| corner | mode | max error | worst slope error, 0 to 70 C | PSR at 100 Hz, model minus transistors |
|---|---|---|---|---|
| tt_27C_1v80 | normal | 0.024 mV | 0.13 uV/K | -0.9 dB |
| ss_0C_1v60 | normal | 0.035 mV | 0.26 uV/K | -1.3 dB |
| ff_70C_2v00 | normal | 0.021 mV | 0.30 uV/K | -0.1 dB |
| tt_27C_1v80 | curvature | 0.050 mV | 0.39 uV/K | +5.7 dB |
| ss_0C_1v60 | curvature | 0.056 mV | 0.29 uV/K | +12.1 dB |
| ff_70C_2v00 | curvature | 0.050 mV | 0.48 uV/K | +0.8 dB |

These come from `signoff sim signoff/volpin.toml model` at the three corners
with `--at curv=0,1` (model against the macro with every block extracted, and
the product cards of this version). The PSR rows are
judged on the transistors. The buffer offset of the model is within 0.03 uV of
the macro's at 0, 27 and 70 C in the normal mode and within 0.5 uV in the
curvature mode, where the model keeps the normal mode's offset.

## Production trim

The tester reads ATEST at code 16 at 27 and 70 C, at 1.8 V, and never knows a
die's corner. `volpin/tester.py` places the die among the five product cards
by its slope and level less the mean mismatch shift, blends the cards inside
their hull and takes the nearest hull point outside it, refuses a die more
than 16 mismatch sigmas out, and picks the code of least box-method TC on the
blended card moved by the die's a + b/T difference. The placement constants
are fitted on one draw (`make tester-fit`) and the procedure is scored on
another (`make tester-production`); the datasheet's section Production trim
gives both, and CI's rows on fixed seeds at fs are an in-sample regression.

In the curvature mode the tester reads ATEST at both temperatures with CURV_EN
low and then high. The low readings place the die as above, and the steps
between the two modes scale each card's finger step and branch term to the
die before the high readings pick the code. CURV_EN and TRIM are fused from
one word.

## Tools

The sign-off is made by `signoff`, a tool that the project needs and does not
contain. It runs the benches in `benches/` at the three corners of
`signoff/volpin.limits.toml` and holds each figure to its limit. Its last line
is the verdict, and only SIGNOFF PASS is signed off. What is not met yet is
listed in `signoff/pending`, which CI prints.

The benches run in ngspice 45 with the sky130A models under `$PDK_ROOT`. The
layout script runs in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), which
must have the klayout module; `.ci/run` installs it from PyPI where it lacks. The
measurement code and the sizing script are Python 3.11 with numpy and scipy;
`requirements.txt` lists the packages. The Verilog-A model is compiled with
OpenVAF (`openvaf`).

Magic, with the kit's tech file under `$PDK_ROOT`, writes the macro's LEF.
The logic bench and the flow need Icarus Verilog 13, Yosys, OpenROAD and the
stock OpenROAD flow scripts under `$FLOW_HOME`, with the kit's cell views
under `$PDK_ROOT`.

## Commands

| command | what it does |
|---|---|
| `make sim` | the function bench at typical: VREF and ATEST from power-up through test mode |
| `make test` | the layout, the LEF, the model, the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make gds` | the blocks and the macro into `build/gds/` with `$PYTHON_EXE` (klayout module), with the macro's LVS netlist |
| `make lef` | the macro's LEF into `build/lef/volpin.lef`, written by Magic from its GDS |
| `make top-wires` | the macro's routing from its extraction against the wire loads of `spice/volpin.spice` (`SPICE=1` prints the load lines) |
| `make switch-margin` | the stability bench with a resistor for the gate, at the three corners |
| `make model` | the Verilog-A model into `build/model/volpin.osdi` with OpenVAF |
| `make sizing` | the sizing script against an S2 sweep at typical |
| `make trim-mismatch` | the trim search on 30 fixed-seed samples at each corner, in both modes |
| `make atest-mismatch` | the ATEST error on 30 samples at the slow and fast corners and at ss, 70 C, 1.6 V |
| `make atest-drift` | the buffer's offset change from 27 to 70 C on 30 samples at the three corners and at sf and fs |
| `make atest-drift-beta` | the drift's sensitivity to each mirror and pair device's current factor at the three corners, and the drift sigma with threshold and current-factor mismatch |
| `make toggle-recovery` | the toggle bench on a 100 ms record at the slow corner, with each event's peak and its time back within 0.05 mV |
| `make cards` | the model fit at tt, ss, ff, sf and fs, written to the product card set `model/volpin_cards.spice` |
| `make cards-skewed` | the model bench at sf and fs in both modes, holding those two cards to the transistors |
| `make curvature-branch` | the curvature branch on the core, trim array and filter at the three corners, both modes at every code, with the branch share that the sizing script asks for |
| `make tester-fit` | the tester bench on the fitting draw at the five corners, and the card placement `model/volpin_placement.txt` fitted from it |
| `make tester-production` | the tester bench on the scoring draw, 30 samples at each of the five corners, then a summary of the picks against each sample's own best code and the budget's rates |
| `make tester-production CURV=1` | the same in the curvature mode, from both modes' readings, into `build/tester-production-curv` |
| `make gmin` | trim and dc benches at the slow corner with gmin 1e-15 and 1e-16 |
| `make crossings` | the shortest benches at six crossings of the supply, temperature, process and passive ranges |
| `make plots` | the datasheet's curves from the trim, startup, psr and model benches at the three corners in both modes |
| `make layout-png` | `doc/layout.png` from the drawn macro |
| `make logic` | the control logic's testbench on the RTL in Icarus |
| `make flow` | the control logic through the stock OpenROAD flow into `build/flow/` |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.
