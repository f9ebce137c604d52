# Cantrim: build, tests, benches and sign-off. The sign-off command `signoff` is a tool the
# project needs (see README); only SIGNOFF PASS is signed off.
PYTHON ?= python3
BUILD  := build

.PHONY: setup build rtl test trim signoff sim-% clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# everything built from source: the controller for d_cosim (the benches compile their own copy
# with their window parameters; this checks that the sources compile)
build: rtl

rtl: $(BUILD)/ctrl_vvp

$(BUILD)/ctrl_vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s ctrl_cosim -o $@ rtl/ctrl.sv rtl/ctrl_cosim.sv

# the project's own tests (measurement code)
test: setup
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit trims itself at the typical corner and prints its codes and
# figures (also runs the row's five mismatch samples)
trim: setup build
	signoff sim signoff/cantrim.toml trim --corner tt

# one bench at the typical corner: make sim-loops, sim-stable, sim-startup, sim-tempco
sim-%: setup build
	signoff sim signoff/cantrim.toml $* --corner tt

# the whole sign-off (minutes; CI runs it)
signoff: setup build
	signoff run signoff/cantrim.toml

clean:
	rm -rf $(BUILD)
