# CODAT lane: build, tests and benches.
PYTHON ?= python3
CORNER ?= tt
SIGNOFF_CONFIG = signoff/codat.toml

.PHONY: build rtl channel test lane blocks logic flow lane-vtune-offset plots check clean
.PHONY: wire-study wire-study-table crossed-corners crossed-corners-table supply-ripple supply-ripple-table
.PHONY: datasheet aggressor-sweep

build: rtl channel

rtl:
	$(MAKE) -C rtl

channel: channel/stripline.sp

channel/stripline.sp: channel/build.py
	$(PYTHON) channel/build.py

test: build
	$(PYTHON) -m pytest -q tests

blocks: build
	signoff sim $(SIGNOFF_CONFIG) blocks --corner $(CORNER)

lane: build
	signoff sim $(SIGNOFF_CONFIG) lane --corner $(CORNER)

logic: build
	signoff sim $(SIGNOFF_CONFIG) logic

# The logic through the kit's stock OpenROAD flow on eight cores, then its slack at the slow and fast
# corners. FLOW_ARGS="--image doc/flow_layout.png" also draws the routed layout.
FLOW_ARGS ?=

flow:
	$(PYTHON) flow/run.py $(FLOW_ARGS)

# Eye, step and training plots from the lane bench run of one corner (make lane first)
plots:
	$(PYTHON) benches/plots.py build/signoff/codat.sim.lane/spec/lane/$(CORNER) --corner $(CORNER)

check: build
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
	$(MAKE) -C rtl clean

# The lane at typical with vtune set for a tank 1 % fast, so that the data must follow the lane's own clock.
lane-vtune-offset: build
	CODAT_TANK_TARGET_GHZ=8.08 signoff sim $(SIGNOFF_CONFIG) lane --corner tt

# WIRE STUDY
# Six runs of a lane bench (about 80 CPU minutes) and a blocks bench (about 45), one after another
# unless make is given -j.
WIRE_CORNERS ?= tt ss ff
# The study's configuration runs the lane bench beside a blocks bench of the steps that it leaves out.
WIRE_CONFIG = studies/wire_study.toml
WIRE_BENCHES ?= lane blocks
WIRE_REMARK ?=
WIRE_RUNS ?= build
WIRE_COMMIT ?= $(shell git rev-parse --short HEAD)
WIRE_BASELINE ?= build/signoff/codat/spec
WIRE_BASELINE_COMMIT ?= $(WIRE_COMMIT)
WIRE_BASELINE_COMMAND ?= signoff run signoff/codat.toml
WIRE_TANK_COMMIT ?= $(WIRE_COMMIT)
MODEL_NOT_BUILT = not run: model not built at the study's commit
SCAN_NOT_RUN = not run: the doubled runs make no vote scan
# Rows whose figures no step printed at the runs' commit, for example
# WIRE_NOT_RUN="lane.model_height_error_pct blocks.stat_eye_width_ui blocks.crosstalk_height_loss_pct"
WIRE_NOT_RUN ?=
# The reason, where the runs with only the tank wires doubled were not made
WIRE_TANK_NOT_RUN ?=

wire-study: $(foreach corner,$(WIRE_CORNERS),build/lane_apart_wire_t2_$(corner).done build/lane_apart_wire_t2l2_$(corner).done)
	$(MAKE) wire-study-table

# The study's lane bench stops at its 200 minutes of wall time, which a loaded machine can pass. A run left
# without lane figures gets its lane step apart, on the codes and vtune that the run printed.
define lane_apart
grep -q '^prbs_errors = ' build/$(1)_$(2)/spec/lane/$(2)/command.log || ( mkdir -p build/$(1)_$(2)_lane && \
	CODAT_WIRE_TANK=2 CODAT_WIRE_LOCAL=$(3) SIGNOFF_DIR=$(CURDIR)/build/$(1)_$(2)_lane \
	SIGNOFF_HEADER=$(CURDIR)/build/$(1)_$(2)/spec/lane/$(2)/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/build/$(1)_$(2)/spec/lane/$(2)/cells.spice SPICE_USERINIT_DIR=$(CURDIR)/build/$(1)_$(2)/spice \
	$(PYTHON) studies/lane_step.py build/$(1)_$(2)/spec/lane/$(2)/command.log > build/$(1)_$(2)_lane/command.log 2>&1 )
endef

# The lane-apart targets are named apart from the runs' own, because a pattern such as
# build/wire_t2_%.done would also take build/wire_t2_tt_lane.done, with tt_lane as its corner.
build/lane_apart_wire_t2_%.done: build/wire_t2_%.done
	$(call lane_apart,wire_t2,$*,1)
	touch $@

build/lane_apart_wire_t2l2_%.done: build/wire_t2l2_%.done
	$(call lane_apart,wire_t2l2,$*,2)
	touch $@

wire-study-table:
	$(PYTHON) studies/wire_study.py --baseline $(WIRE_BASELINE) --baseline-commit $(WIRE_BASELINE_COMMIT) \
		--baseline-command "$(WIRE_BASELINE_COMMAND)" --commit $(WIRE_COMMIT) --tank-commit $(WIRE_TANK_COMMIT) --tank $(WIRE_RUNS)/wire_t2 --both $(WIRE_RUNS)/wire_t2l2 --corners "$(WIRE_CORNERS)" \
		--benches "$(WIRE_BENCHES)" --remark "$(WIRE_REMARK)" \
		$(foreach figure,$(WIRE_NOT_RUN),--not-run "$(figure)=$(MODEL_NOT_BUILT)") \
		--not-run "blocks.chain_scan_flip_error_a=$(SCAN_NOT_RUN)" --not-run "blocks.chain_scan_flip_error_b=$(SCAN_NOT_RUN)" \
		$(if $(WIRE_TANK_NOT_RUN),--case-not-run "tank=$(WIRE_TANK_NOT_RUN)") --out doc/wire_study.md

# A run whose bench fails still counts as done, because the table records its failed steps and missing figures.
build/wire_t2_%.done: | build
	rm -rf build/wire_t2_$*
	-CODAT_WIRE_TANK=2 signoff sim $(WIRE_CONFIG) $(WIRE_BENCHES) --corner $* --out build/wire_t2_$*
	touch $@

build/wire_t2l2_%.done: | build
	rm -rf build/wire_t2l2_$*
	-CODAT_WIRE_TANK=2 CODAT_WIRE_LOCAL=2 signoff sim $(WIRE_CONFIG) $(WIRE_BENCHES) --corner $* --out build/wire_t2l2_$*
	touch $@

# CROSSED CORNERS
# Every block step at four corners that the sign-off lacks, from a configuration outside signoff/.
CROSSED_CORNERS ?= slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSED_RUNS ?= build
CROSSED_COMMIT ?= $(shell git rev-parse --short HEAD)
CROSSED_NOT_RUN = --not-run "blocks.chain_scan_flip_error_a=not run: the study leaves out the vote scan" \
	--not-run "blocks.chain_scan_flip_error_b=not run: the study leaves out the vote scan"

crossed-corners: $(CROSSED_CORNERS:%=build/crossed_%.done)
	$(MAKE) crossed-corners-table

crossed-corners-table:
	$(PYTHON) studies/crossed_corners.py --runs $(CROSSED_RUNS)/crossed --corners "$(CROSSED_CORNERS)" \
		--commit $(CROSSED_COMMIT) --baseline $(WIRE_BASELINE) --baseline-commit $(WIRE_BASELINE_COMMIT) \
		$(CROSSED_NOT_RUN) --out doc/crossed_corners.md

build/crossed_%.done: | build
	rm -rf build/crossed_$*
	-signoff sim studies/crossed_corners.toml blocks --corner $* --out build/crossed_$*
	touch $@

# SUPPLY RIPPLE
# Every run takes the band, codes, tap and vtune of the sign-off's typical lane run in RIPPLE_CODES. The table
# names that run by RIPPLE_BASELINE_COMMIT, RIPPLE_BASELINE_COMMAND and RIPPLE_BASELINE_FARM_NGSPICE (the
# FARM_NGSPICE it ran with, 0 or 1), which must be given.
RIPPLE_CODES ?= build/signoff/codat/spec/lane/tt/command.log
RIPPLE_RUNS ?= build
RIPPLE_BASELINE_COMMIT ?=
RIPPLE_BASELINE_COMMAND ?=
RIPPLE_BASELINE_FARM_NGSPICE ?=

supply-ripple: build/ripple_tank.done build/ripple_regulator.done build/ripple_lane_none.done build/ripple_lane_sine.done \
		build/ripple_lane_data.done
	$(MAKE) supply-ripple-table

supply-ripple-table:
	$(PYTHON) studies/supply_ripple.py table $(RIPPLE_CODES) --runs $(RIPPLE_RUNS)/ripple \
		--baseline-commit "$(RIPPLE_BASELINE_COMMIT)" --baseline-command "$(RIPPLE_BASELINE_COMMAND)" \
		--baseline-farm-ngspice "$(RIPPLE_BASELINE_FARM_NGSPICE)" --out doc/supply_ripple.md

# A failed run still leaves its command.log, where the table finds the failure.
build/ripple_%.done: | build
	rm -rf build/ripple_$*
	-signoff sim studies/supply_ripple.toml $* --corner tt --out build/ripple_$* -D codes=$(RIPPLE_CODES)
	touch $@

# DATASHEET
# The rows table of doc/datasheet.md from the spec folder of one sign-off run. DATASHEET_RUN names that run
# in the document, so it must be given, e.g. DATASHEET_RUN="sign-off run of commit e0361ef".
DATASHEET_FOLDER ?= build/signoff/codat/spec
DATASHEET_RUN ?=

datasheet:
	$(PYTHON) studies/datasheet_rows.py $(DATASHEET_FOLDER) --run "$(DATASHEET_RUN)" --datasheet doc/datasheet.md

# AGGRESSOR PHASE SWEEP
# The model's eye at 16 aggressor phases over one UI, from the model files that a blocks run left at each corner.
# The commit is that of the checkout holding the run folder, so point SWEEP_COMMIT at the run's own commit
# where the checkout has moved on since the run.
SWEEP_RUNS ?= build/signoff/codat/spec/blocks
SWEEP_CORNERS ?= tt ss ff
SWEEP_COMMIT ?= $(shell git -C $(SWEEP_RUNS) rev-parse --short HEAD)

aggressor-sweep:
	$(PYTHON) studies/aggressor_sweep.py $(SWEEP_RUNS) --corners "$(SWEEP_CORNERS)" --commit "$(SWEEP_COMMIT)" \
		--out doc/aggressor_sweep.md --png doc/aggressor_sweep.png
