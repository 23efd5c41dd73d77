SIGNOFF ?= signoff
CONFIG := signoff/volpin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 2
TYPICAL := tt_27C_1v80
SLOW := ss_0C_1v60
FAST := ff_70C_2v00
CORNERS := $(TYPICAL),$(SLOW),$(FAST)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim test gds lef model pytest signoff sizing trim-mismatch atest-mismatch atest-drift gmin crossings plots layout-png clean

# MAIN JOB
sim: gds model
	$(SIGNOFF) sim $(CONFIG) function --corner $(TYPICAL) -j 1

# CI
test: gds lef model pytest signoff

# drawn blocks and the macro into build/gds, with the macro's netlist for its LVS, which
# leaves out the wire loads that stand in for the macro's routing in the other benches
gds:
	$(PYTHON_EXE) layout/volpin_layout.py
	sed -e '/^Cwire/d' spice/volpin.spice > build/gds/volpin.spice

# LEF of the macro, written by Magic from its GDS: a pin for each labelled port and the
# rest of every layer as obstruction
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lef: gds
	mkdir -p build/lef
	printf '%s\n' 'gds read ../gds/volpin.gds' 'load volpin' 'select top cell' 'port makeall' \
	  'port VDD use power' 'port VSS use ground' 'lef write volpin.lef -hide' 'quit -noprompt' > build/lef/volpin_lef.tcl
	cd build/lef && magic -dnull -noconsole -rcfile $(MAGICRC) volpin_lef.tcl > magic.log 2>&1
	grep -q '^END volpin' build/lef/volpin.lef

# Verilog-A model, loaded by every run on signoff/volpin.toml
model:
	mkdir -p build/model
	openvaf model/volpin.va -o build/model/volpin.osdi

pytest: model
	python3 -m pytest -q tests

signoff: gds lef model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# RECORDED RUNS OUTSIDE CI
# the macro's routing from its extraction, less the blocks' own, against the wire loads of
# spice/volpin.spice; with SPICE=1 the load lines that the macro netlist holds
.PHONY: top-wires
top-wires: gds
	$(SIGNOFF) extract $(CONFIG) volpin_core volpin_trim volpin_filter volpin_curv volpin_buf volpin_tgate volpin_ctrl
	$(SIGNOFF) extract signoff/volpin_top.toml volpin
	python3 -m volpin.wires build/extracted spice/volpin.spice $(if $(SPICE),--spice)

sizing: gds model
	$(SIGNOFF) sim $(CONFIG) sizing --corner $(TYPICAL) -j 1 --out build/signoff/sizing

# trim search on 30 fixed-seed samples at each corner, in both modes. signoff sim judges every row
# on the trim bench against the runs of both modes, so the rows of one mode miss on the other's
# runs; the figures are read from the runs and recorded in the datasheet.
trim-mismatch: gds model
	-$(SIGNOFF) sim $(CONFIG) trim --corner $(CORNERS) --samples 30 --at curv=0,1 -j $(JOBS) --out build/trim-mismatch

# gmin of 1e-15 against 1e-16 at the slow corner
gmin: gds model
	mkdir -p build/gmin
	sed -e 's/gmin=1e-15/gmin=1e-16/' -e 's/^name = "volpin"/name = "volpin-gmin16"/' $(CONFIG) > build/gmin/volpin-gmin16.toml
	$(SIGNOFF) sim $(CONFIG) trim dc --corner $(SLOW) -j $(JOBS) --samples 0 --out build/gmin/gmin15
	$(SIGNOFF) sim build/gmin/volpin-gmin16.toml trim dc --corner $(SLOW) -j $(JOBS) --samples 0 --out build/gmin/gmin16

# shortest bench of each block at the crossings of the ranges, in both modes. The crossings
# configuration holds no locked row, so without --at its runs would take the mode of its own
# rows, and signoff sim judges those rows on the runs of both modes, so the curvature rows miss
# on the normal mode's runs; the figures are read from the runs and recorded in the datasheet.
# The stability bench drives the buffer alone and has no mode.
CROSSINGS := ff_70C_1v60,ss_0C_2v00,ss_70C_1v60,ff_0C_2v00,ss_0C_1v60_low_rc,ff_70C_2v00_high_rc
CROSS_CONFIG := build/cross/volpin-crossings.toml
crossings: gds model $(CROSS_CONFIG)
	-$(SIGNOFF) sim $(CROSS_CONFIG) function dc trim atest toggle startup \
	  --corner $(CROSSINGS) --samples 0 --at curv=0,1 -j $(JOBS) --out build/cross/run
	$(SIGNOFF) sim $(CROSS_CONFIG) stability --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/cross/stability

# the macro's benches with the crossings in place of the sign-off corners
$(CROSS_CONFIG): $(CONFIG) benches/crossings.toml
	mkdir -p build/cross
	{ echo 'kind = "models"'; echo 'kit = "sky130"'; echo 'name = "volpin-crossings"'; \
	  grep -v -e '^include' -e '^name = "volpin"' $(CONFIG); cat benches/crossings.toml; } > $@

# ATEST error on 30 fixed-seed samples at the slow and fast corners and the slow, hot, low-supply crossing
atest-mismatch: gds model $(CROSS_CONFIG)
	$(SIGNOFF) sim $(CONFIG) atest --corner $(SLOW),$(FAST) --samples 30 -j $(JOBS) --out build/atest-mismatch/corners
	$(SIGNOFF) sim $(CROSS_CONFIG) atest --corner ss_70C_1v60 --samples 30 --at curv=0,1 -j $(JOBS) --out build/atest-mismatch/crossing

# whole VREF excursion of every test-mode event at the slow corner, on a 100 ms record of the toggle deck
RECOVERY := build/recovery
RECOVERY_CONFIG := $(RECOVERY)/volpin-recovery.toml
.PHONY: toggle-recovery
toggle-recovery: gds model
	mkdir -p $(RECOVERY)
	sed -e 's/^\( *\)tran 1u 1.2m 0 2u$$/\1tran 2u 100m 0 20u/' benches/toggle.sp > $(RECOVERY)/toggle_recovery.sp
	grep -q '^ *tran 2u 100m 0 20u$$' $(RECOVERY)/toggle_recovery.sp
	sed -e 's|^name = "volpin"|name = "volpin-recovery"|' \
	  -e 's|^deck = "benches/toggle.sp"|deck = "$(RECOVERY)/toggle_recovery.sp"|' \
	  -e 's|^post = "python3 benches/toggle.py"|post = "python3 benches/toggle.py recovery"|' $(CONFIG) > $(RECOVERY_CONFIG)
	grep -q 'toggle.py recovery' $(RECOVERY_CONFIG)
	$(SIGNOFF) sim $(RECOVERY_CONFIG) toggle --corner $(SLOW) --samples 0 -j $(JOBS) --out $(RECOVERY)/run

# buffer phase margin with a resistor of rsw ohms in place of the switch, for the switch's on-resistance row
SWITCH_MARGIN := build/switch-margin
SWITCH_MARGIN_CONFIG := $(SWITCH_MARGIN)/volpin-switch-margin.toml
SWITCH_RESISTANCES := 1,300,1k,10k,31k,62k,100k,1meg
.PHONY: switch-margin
switch-margin: gds model
	mkdir -p $(SWITCH_MARGIN)
	sed -e 's/^xsw out atest on 0 vdd 0 volpin_tgate$$/rsw out atest {rsw}/' -e 's/^von on 0 dc {vdd}$$/.param rsw=1/' \
	  benches/stability.sp > $(SWITCH_MARGIN)/stability_resistor.sp
	grep -q '^rsw out atest {rsw}$$' $(SWITCH_MARGIN)/stability_resistor.sp
	sed -e 's|^name = "volpin"|name = "volpin-switch-margin"|' \
	  -e 's|^deck = "benches/stability.sp"|deck = "$(SWITCH_MARGIN)/stability_resistor.sp"|' $(CONFIG) > $(SWITCH_MARGIN_CONFIG)
	grep -q 'stability_resistor.sp' $(SWITCH_MARGIN_CONFIG)
	$(SIGNOFF) sim $(SWITCH_MARGIN_CONFIG) stability --corner $(CORNERS) --at rsw=$(SWITCH_RESISTANCES) --samples 0 \
	  -j $(JOBS) --out $(SWITCH_MARGIN)/run

# buffer offset change from 27 to 70 C on 30 fixed-seed samples and the nominal, at the three
# corners and at the kit's skewed process corners
SKEWED := sf_27C_1v80,fs_27C_1v80
SKEW_CONFIG := build/skew/volpin-skew.toml
atest-drift: gds model $(SKEW_CONFIG)
	$(SIGNOFF) sim $(CONFIG) atest_drift --corner $(CORNERS) --samples 30 -j $(JOBS) --out build/atest-drift/corners
	$(SIGNOFF) sim $(SKEW_CONFIG) atest_drift --corner $(SKEWED) --samples 30 -j $(JOBS) --out build/atest-drift/skewed

# drift sensitivity to a current-factor step of each mirror and pair device, up and down, on patched
# copies of the buffer, then the drift sigma with threshold and current-factor mismatch at the three corners,
# on the fixed seeds that the sizes were chosen on and on a draw of its own.
# A device is the group of its fingers, which are scaled together. The copies patch the buffer's
# schematic, so their configurations drop the drawn buffer's [[cell]] entry and simulate the schematic.
# A patched copy may miss the drift row, so its run is judged by the summary, which fails on any missing figure.
BETA ?= build/atest-drift-beta
BETA_BUFFER ?= spice/volpin_buf.spice
BETA_DEVICES := xn3 xn4 xp1 xp2
BETA_DROP_LAYOUT := -e '/^\[\[cell\]\]$$/{N;/\nname = "volpin_buf"$$/{N;N;d}}'
BETA_STEP := 0.005
BETA_SEED := 2
.PHONY: atest-drift-beta
atest-drift-beta: gds model
	rm -rf $(BETA)
	mkdir -p $(BETA)
	for device in $(BETA_DEVICES); do \
	  for direction in up down; do \
	    copy=$(BETA)/$$device-$$direction; \
	    mkdir -p $$copy/spice; \
	    cp spice/*.spice $$copy/spice/; \
	    fraction=$(BETA_STEP); [ $$direction = down ] && fraction=-$(BETA_STEP); \
	    python3 -m volpin.beta patch $$device $$fraction $(BETA_BUFFER) $$copy/spice/volpin_buf.spice || exit 1; \
	    sed -e "s|^schematic = \"spice/{cell}.spice\"|schematic = \"$$copy/spice/{cell}.spice\"|" \
	      -e "s|^name = \"volpin\"|name = \"volpin-beta-$$device-$$direction\"|" $(BETA_DROP_LAYOUT) \
	      $(CONFIG) > $$copy/volpin.toml; \
	    grep -q "^schematic = \"$$copy/spice/" $$copy/volpin.toml || exit 1; \
	    ! grep -q "volpin_buf.gds" $$copy/volpin.toml || exit 1; \
	    $(SIGNOFF) sim $$copy/volpin.toml atest_drift --corner $(CORNERS) --samples 0 -j $(JOBS) --out $$copy/run \
	      || echo "$$copy: a row missed or the run failed; the summary reads its figures"; \
	  done; \
	done
	mkdir -p $(BETA)/threshold/spice
	cp spice/*.spice $(BETA)/threshold/spice/
	cp $(BETA_BUFFER) $(BETA)/threshold/spice/volpin_buf.spice
	sed -e "s|^schematic = \"spice/{cell}.spice\"|schematic = \"$(BETA)/threshold/spice/{cell}.spice\"|" \
	  -e "s|^name = \"volpin\"|name = \"volpin-beta-threshold\"|" $(BETA_DROP_LAYOUT) $(CONFIG) > $(BETA)/threshold/volpin.toml
	grep -q '^schematic = "$(BETA)/threshold/spice/' $(BETA)/threshold/volpin.toml
	! grep -q "volpin_buf.gds" $(BETA)/threshold/volpin.toml
	status=0; \
	$(SIGNOFF) sim $(BETA)/threshold/volpin.toml atest_drift --corner $(CORNERS) --samples 30 -j $(JOBS) \
	  --out $(BETA)/threshold/run || status=$$?; \
	$(SIGNOFF) sim $(BETA)/threshold/volpin.toml atest_drift --corner $(CORNERS) --samples 30 --seed $(BETA_SEED) \
	  -j $(JOBS) --out $(BETA)/threshold/held-out || status=$$?; \
	python3 -m volpin.beta summary $(BETA) $(BETA_BUFFER) > $(BETA)/summary.txt || exit 1; \
	cat $(BETA)/summary.txt; \
	exit $$status

# the macro's benches at the skewed corners in place of the sign-off corners
$(SKEW_CONFIG): $(CONFIG) benches/skew_corners.toml
	mkdir -p build/skew
	{ echo 'kind = "models"'; echo 'kit = "sky130"'; echo 'name = "volpin-skew"'; \
	  grep -v -e '^include' -e '^name = "volpin"' $(CONFIG); cat benches/skew_corners.toml; } > $@

# TESTER PRODUCTION RUN
# The tester procedure with the product card set on 30 mismatch samples at each of the five corners, and
# the nominal dies, then the summary. Every corner is scored on a draw of its own that fitted nothing, so
# these seeds must differ from each other and from the fitting draw's FIT_SEED_*. The summary is printed
# even where a die misses, and the target then fails.
SCORE_SEED_TT := 8101
SCORE_SEED_SS := 8102
SCORE_SEED_FF := 8103
SCORE_SEED_SF := 8104
SCORE_SEED_FS := 8105
SCORE_SEEDS := $(SCORE_SEED_TT) $(SCORE_SEED_SS) $(SCORE_SEED_FF) $(SCORE_SEED_SF) $(SCORE_SEED_FS)
FIT_SEEDS = $(foreach name,$(filter FIT_SEED_%,$(.VARIABLES)),$($(name)))
TESTER_SAMPLES ?= 30
# drift sigma from the current factor of the buffer's pair and mirror, which the kit does not draw: the
# largest of the three corners from make atest-drift-beta
CURRENT_FACTOR_SIGMA := 7.86
TESTER_PRODUCTION = build/tester-production$(if $(filter 1,$(CURV)),-curv)
# CURV=1 trims in the curvature mode, into a folder of its own
CURV ?= 0
MODE_AT := $(if $(filter 1,$(CURV)),--at curv=1)
MODE_TAG := $(if $(filter 1,$(CURV)),--tag curv_1.0)
SCORE = $(SIGNOFF) sim $(1) tester --corner $(2) --samples $(TESTER_SAMPLES) --seed $(3) -j $(JOBS) \
	$(MODE_AT) --out $(TESTER_PRODUCTION)/$(2) || status=1;

.PHONY: tester-production
tester-production: gds model $(SKEW_CONFIG)
	$(if $(filter-out 5,$(words $(sort $(SCORE_SEEDS)))),$(error two corners share a scoring seed))
	$(if $(filter $(SCORE_SEEDS),$(FIT_SEEDS)),$(error a scoring seed is also a fitting seed))
	rm -rf $(TESTER_PRODUCTION)
	mkdir -p $(TESTER_PRODUCTION)
	status=0; \
	$(call SCORE,$(CONFIG),$(TYPICAL),$(SCORE_SEED_TT)) \
	$(call SCORE,$(CONFIG),$(SLOW),$(SCORE_SEED_SS)) \
	$(call SCORE,$(CONFIG),$(FAST),$(SCORE_SEED_FF)) \
	$(call SCORE,$(SKEW_CONFIG),sf_27C_1v80,$(SCORE_SEED_SF)) \
	$(call SCORE,$(SKEW_CONFIG),fs_27C_1v80,$(SCORE_SEED_FS)) \
	python3 -m volpin.production $(TESTER_PRODUCTION) --samples $(TESTER_SAMPLES) $(MODE_TAG) \
	  --current-factor-sigma $(CURRENT_FACTOR_SIGMA) \
	  > $(TESTER_PRODUCTION)/summary.txt || status=1; \
	cat $(TESTER_PRODUCTION)/summary.txt; \
	exit $$status

# PRODUCT CARD SET
# The model fit at the three corners and at the kit's skewed corners, written to the card file that the
# tester and the model bench read.
.PHONY: cards
CARD_FILE := model/volpin_cards.spice
CARDS_CONFIG := build/cards/volpin-cards.toml
CARDS_SKEW_CONFIG := build/cards/volpin-cards-skew.toml
cards: gds model $(SKEW_CONFIG)
	mkdir -p build/cards
	{ sed -e 's/^name = "volpin"/name = "volpin-cards"/' $(CONFIG); cat benches/cards.toml; } > $(CARDS_CONFIG)
	{ sed -e 's/^name = "volpin-skew"/name = "volpin-cards-skew"/' $(SKEW_CONFIG); cat benches/cards.toml; } > $(CARDS_SKEW_CONFIG)
	$(SIGNOFF) sim $(CARDS_CONFIG) cards --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/cards/run
	$(SIGNOFF) sim $(CARDS_SKEW_CONFIG) cards --corner $(SKEWED) --samples 0 -j $(JOBS) --out build/cards/run-skewed
	python3 -m volpin.cards $(CARD_FILE) build/cards/run build/cards/run-skewed

# the sf and fs cards against the transistors, as the model bench's card rows hold tt, ss and ff in CI
.PHONY: cards-skewed
cards-skewed: gds model $(SKEW_CONFIG)
	$(SIGNOFF) sim $(SKEW_CONFIG) model --corner $(SKEWED) --samples 0 --at curv=0,1 -j $(JOBS) --out build/cards/model-skewed

# CURVATURE BRANCH
# the branch on the core, trim array and filter at the three corners: each mode's best code and
# residual cap, the branch's share of I_core, and the share that the sizing script asks for
.PHONY: curvature-branch
curvature-branch: gds model
	$(SIGNOFF) sim $(CONFIG) curvature --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/curvature/run

# PLACEMENT OF A DIE AMONG THE CARDS
# The card choice's mismatch shift, sigmas and bound are fitted on this draw, a seed of its own for
# each corner, and the production figures are scored on other seeds. Each run holds its corner's
# nominal die beside the samples. The bench's own rows are no concern of the fit, so a failed row
# does not stop it, while a run without both readings does.
.PHONY: tester-fit
FIT_SEED_TT := 7101
FIT_SEED_SS := 7202
FIT_SEED_FF := 7303
FIT_SEED_SF := 7404
FIT_SEED_FS := 7505
FIT_SAMPLES := 30
TESTER_FIT := build/tester-fit
PLACEMENT_FILE := model/volpin_placement.txt
tester-fit: gds model $(SKEW_CONFIG)
	mkdir -p $(TESTER_FIT)
	-$(SIGNOFF) sim $(CONFIG) tester --corner $(TYPICAL) --samples $(FIT_SAMPLES) --seed $(FIT_SEED_TT) -j $(JOBS) --out $(TESTER_FIT)/tt
	-$(SIGNOFF) sim $(CONFIG) tester --corner $(SLOW) --samples $(FIT_SAMPLES) --seed $(FIT_SEED_SS) -j $(JOBS) --out $(TESTER_FIT)/ss
	-$(SIGNOFF) sim $(CONFIG) tester --corner $(FAST) --samples $(FIT_SAMPLES) --seed $(FIT_SEED_FF) -j $(JOBS) --out $(TESTER_FIT)/ff
	-$(SIGNOFF) sim $(SKEW_CONFIG) tester --corner sf_27C_1v80 --samples $(FIT_SAMPLES) --seed $(FIT_SEED_SF) -j $(JOBS) --out $(TESTER_FIT)/sf
	-$(SIGNOFF) sim $(SKEW_CONFIG) tester --corner fs_27C_1v80 --samples $(FIT_SAMPLES) --seed $(FIT_SEED_FS) -j $(JOBS) --out $(TESTER_FIT)/fs
	python3 -m volpin.placement $(PLACEMENT_FILE) --samples $(FIT_SAMPLES) \
	  --run $(TYPICAL) $(FIT_SEED_TT) $(TESTER_FIT)/tt --run $(SLOW) $(FIT_SEED_SS) $(TESTER_FIT)/ss \
	  --run $(FAST) $(FIT_SEED_FF) $(TESTER_FIT)/ff --run sf_27C_1v80 $(FIT_SEED_SF) $(TESTER_FIT)/sf \
	  --run fs_27C_1v80 $(FIT_SEED_FS) $(TESTER_FIT)/fs --work $(TESTER_FIT)/cards

# datasheet curves from the trim, startup, psr and model benches at the three corners, in both
# modes; the rows of one mode miss on the other's runs, as in trim-mismatch
plots: gds model
	-$(SIGNOFF) sim $(CONFIG) trim startup psr model --corner $(CORNERS) --samples 0 --at curv=0,1 -j $(JOBS) --out build/plots
	python3 doc/plots.py build/plots

# picture of the drawn blocks
layout-png: gds
	$(PYTHON_EXE) doc/layout_png.py build/gds doc/layout.png

# CONTROL LOGIC
.PHONY: logic flow

# testbench on the RTL in Icarus
logic:
	mkdir -p build/logic
	iverilog -g2012 -s volpin_ctrl_tb -o build/logic/volpin_ctrl_tb.vvp rtl/volpin_ctrl.sv tb/volpin_ctrl_tb.sv
	vvp -n build/logic/volpin_ctrl_tb.vvp | tee build/logic/volpin_ctrl_tb.log
	grep -q '^failures = 0$$' build/logic/volpin_ctrl_tb.log

# stock OpenROAD flow into build/flow
flow:
	python3 flow/run_flow.py build/flow

clean:
	rm -rf build
