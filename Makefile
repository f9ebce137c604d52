# Cantrim: build, tests, benches and sign-off. The sign-off command `signoff` is a tool the
# project needs (see README); only SIGNOFF PASS is signed off.
PYTHON ?= python3
BUILD  := build

.PHONY: layout extract model logic flow datasheet setup build rtl test trim trim-fine signoff sim-% blocks headroom tails noise-fsearch f0-budget crossings crossings-blocks mismatch mismatch-corners clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# everything built from source: the controller for d_cosim (the benches compile their own copy
# with their window parameters; this checks that the sources compile)
build: rtl layout extract model

rtl: $(BUILD)/ctrl_vvp

$(BUILD)/ctrl_vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl.sv rtl/ctrl_cosim.sv

# the drawn resonator: build/gds/resonator.gds (not committed) and doc/resonator_layout.png
# (committed), from layout/resonator.py and the kit's PCells
KLAYOUT_ENV := PYTHONDONTWRITEBYTECODE=1 TMPDIR=$(abspath $(BUILD))/klayout_tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(BUILD)/gds/resonator.gds

$(BUILD)/gds/resonator.gds: layout/resonator.py netlist/resonator.spice netlist/ota_gyr.spice netlist/ota_term.spice
	mkdir -p $(BUILD)/klayout_tmp $(BUILD)/gds
	$(KLAYOUT_ENV) klayout -zz -r layout/resonator.py

# the netlist that signoff/cantrim.toml's benches simulate: Magic's C-only extraction of the drawn
# resonator (signoff extract, build/extracted/resonator.spice) with its parallel fingers and units
# merged into m= and its shorted dummies dropped (scripts/merge_devices.py); signoff matches it
# against the schematic and Magic's capacitance before any bench runs
extract: $(BUILD)/extracted/resonator_sim.spice

$(BUILD)/extracted/resonator_sim.spice: $(BUILD)/gds/resonator.gds scripts/merge_devices.py
	signoff extract signoff/resonator.toml resonator
	$(PYTHON) scripts/merge_devices.py $(BUILD)/extracted/resonator.spice $@

# the Verilog-A model of the filter path (the model bench compiles its own copy into its run folder)
model: $(BUILD)/model/cantrim.osdi

$(BUILD)/model/cantrim.osdi: model/cantrim.va
	mkdir -p $(BUILD)/model
	openvaf model/cantrim.va -o $@

# the controller's logic bench and reset test in Icarus (build/logic)
logic:
	$(PYTHON) scripts/logic_bench.py

# the controller through the kit's stock OpenROAD flow (build/flow): routing and antenna
# violations, worst setup and hold slack at the slow and fast Liberty corners
flow:
	$(PYTHON) scripts/flow_bench.py

# doc/datasheet.md and doc/plots/*.png from a whole sign-off run's outputs (build/signoff/cantrim,
# left by `make signoff` or .ci/run); RUN names that run in every table and figure
RUN ?= signoff run on commit $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) scripts/datasheet.py $(BUILD)/signoff/cantrim "$(RUN)"

# the project's own tests (measurement code)
test: setup
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit trims itself at the typical corner and prints its codes and
# figures (also runs the row's five mismatch samples)
trim: setup build
	signoff sim signoff/cantrim.toml trim --corner tt

# the trim at the typical corner with the step held at 2.8 ns or less at the end of each frequency
# decision (outside CI: it takes the trim run from about 42 to 63 minutes; scripts/trim_bench.py)
trim-fine: setup build
	CANTRIM_FINE_STEP=1 signoff sim signoff/cantrim.toml trim --corner tt --samples 0 --out $(BUILD)/trim_fine

# one bench at the typical corner: make sim-loops, sim-stable, sim-startup, sim-tempco
sim-%: setup build
	signoff sim signoff/cantrim.toml $* --corner tt

# every leaf block's own bench at the three locked corners (benches/blocks/blocks.toml)
BLOCK_BENCHES := loops ota_gyr_ac ota_gyr_cm ota_term_ac obuf_ac idac6_dnl comp_delay comp_step comp_slow comp_offset pdet_step tsw_ron pins_yin
blocks: setup build
	signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner tt,ss_cold,ff_hot --out $(BUILD)/blocks

# every device's saturation margin in ota_gyr, ota_term and obuf at ss_cold and ff_hot (schematic
# device names, one core); doc/headroom.md is written from the run by scripts/headroom_table.py
headroom:
	signoff sim benches/blocks/blocks.toml headroom --corner ss_cold,ff_hot --schematic -j 1 --out $(BUILD)/headroom
	$(PYTHON) scripts/headroom_table.py $(BUILD)/headroom doc/headroom.md

# every transconductor tail inside cantrim_core against its design share of I_F (or I_Q) at the
# three locked corners (schematic device names); doc/tails.md is written from the run
tails:
	signoff sim benches/blocks/blocks.toml tail_copy --corner tt,ss_cold,ff_hot --schematic --out $(BUILD)/tails
	$(PYTHON) scripts/record_runs.py $(BUILD)/tails "Tail copies in cantrim_core" "make tails" > doc/tails.md

# outside CI: A1's noise in the frequency search and the vote's decision error (an estimate from
# .noise), and each term of the trimmed centre's error with the f-DAC code margin, at the three
# corners (f0-budget also at the two ends of the f-DAC range); records in doc/f0_budget.md
noise-fsearch: setup build
	-signoff sim benches/blocks/blocks.toml noise_fsearch --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/noise_fsearch
	$(PYTHON) scripts/record_runs.py $(BUILD)/noise_fsearch "Noise in the frequency search" "make noise-fsearch" > $(BUILD)/noise_fsearch.md

f0-budget: setup build
	-signoff sim benches/blocks/blocks.toml f0_budget --corner tt,ss_cold,ff_hot,x_fhigh,x_flow --out $(BUILD)/f0_budget
	$(PYTHON) scripts/record_runs.py $(BUILD)/f0_budget "Terms of the trimmed centre" "make f0-budget" > $(BUILD)/f0_budget.md

# outside CI: each block's bench and the trim at the crossings that the specification's ranges
# allow (the f-DAC range ends; fast and hot at low supply; passives against transistors);
# the record doc/crossings.md is written from the run by scripts/record_runs.py
# (crossings-blocks alone: the block benches without the five trim runs)
CROSSINGS := x_fhigh,x_flow,x_ff_lowv,x_ss_bcs,x_ff_wcs
crossings: setup build
	-signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) trim --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings
	$(PYTHON) scripts/record_runs.py $(BUILD)/crossings "Crossings" "make crossings" > doc/crossings.md

crossings-blocks: setup build
	-signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings
	$(PYTHON) scripts/record_runs.py $(BUILD)/crossings "Crossings (block benches; the trim at the crossings not run)" "make crossings-blocks" > doc/crossings.md

# outside CI: the trim under mismatch at tt, ten samples: the sign-off's own five (its fixed
# draw) and five of a second fixed draw (--seed 2); each sample's codes, its two Q passes, the
# level each pass decides at and their mean (q_bias_db), and its gain in use. The record
# doc/mismatch.md is written from the two runs.
mismatch: setup build
	-signoff sim benches/blocks/blocks.toml trim --corner tt --samples 5 --out $(BUILD)/mismatch_tt
	-signoff sim benches/blocks/blocks.toml trim --corner tt --samples 5 --seed 2 --out $(BUILD)/mismatch_tt_seed2
	$(PYTHON) scripts/record_runs.py $(BUILD)/mismatch_tt "Trim under mismatch at tt, the sign-off's draw" "make mismatch (signoff sim benches/blocks/blocks.toml trim --corner tt --samples 5)" > doc/mismatch.md
	$(PYTHON) scripts/record_runs.py $(BUILD)/mismatch_tt_seed2 "Trim under mismatch at tt, the second draw (seed 2)" "make mismatch (signoff sim benches/blocks/blocks.toml trim --corner tt --samples 5 --seed 2)" >> doc/mismatch.md

# outside CI: the trim under mismatch, five fixed-seed samples at ss_cold and ff_hot; the record
# doc/mismatch_corners.md is written from the run
mismatch-corners: setup build
	-signoff sim benches/blocks/blocks.toml trim --corner ss_cold,ff_hot --samples 5 --out $(BUILD)/mismatch_corners
	$(PYTHON) scripts/record_runs.py $(BUILD)/mismatch_corners "Trim under mismatch at ss_cold and ff_hot" "make mismatch-corners" > doc/mismatch_corners.md

# the whole sign-off (minutes; CI runs it)
signoff: setup build
	signoff run signoff/cantrim.toml

clean:
	rm -rf $(BUILD)
