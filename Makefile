# Akarel: set up, test and sign off

PYTHON ?= python3
VENV := build/venv
BIN := $(CURDIR)/$(VENV)/bin

.PHONY: all setup test signoff plots long-records layout layout-png edge-steps dac-netlist dual-nodesets clean

all: test signoff

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(VENV)/bin/python -m pytest -q tests

# signoff runs each bench's post step with the python3 that PATH finds first
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
# Each ngspice run takes longer when every core is busy, so at most four run at once.
JOBS := $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

signoff: setup layout extracted
	@status=0; for config in $(CONFIGS); do \
		PATH=$(BIN):$$PATH signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

plots: setup
	PATH=$(BIN):$$PATH $(VENV)/bin/python -m akarel.plots

# Records too long for CI run on the model, with the block parameters that the
# model bench simulates at tt. doc/long_records.rst and .png are generated.
MODEL_RUN := build/signoff/akarel.sim.model/spec/model/tt

long-records: setup extracted
	PATH=$(BIN):$$PATH signoff sim signoff/akarel.toml model --corner tt
	$(VENV)/bin/python -m akarel.records $(MODEL_RUN)/model_parameters.json \
		"signoff sim signoff/akarel.toml model --corner tt"

clean:
	rm -rf build

# bench/edge_steps.inc and bench/clock_stop_steps.inc are generated: the time
# points around the chopper clock edges, in every period and in those of the
# clock-stop bench that run the clock
edge-steps: bench/edge_steps.inc bench/clock_stop_steps.inc

bench/edge_steps.inc: akarel/edge_steps.py
	$(PYTHON) -m akarel.edge_steps > $@

bench/clock_stop_steps.inc: akarel/edge_steps.py
	$(PYTHON) -m akarel.edge_steps clock_stop > $@

# circuit/akarel_offset_dac.sp is generated: the DAC's string, tree and sign cross
dac-netlist: circuit/akarel_offset_dac.sp

circuit/akarel_offset_dac.sp: akarel/offset_dac_tree.py
	$(PYTHON) -m akarel.offset_dac_tree > $@

# bench/dual_held_op.inc is generated: the amplifier's held-phase nodesets in
# both channels of akarel_dual
dual-nodesets: bench/dual_held_op.inc

bench/dual_held_op.inc: akarel/dual_nodesets.py bench/held_amp.inc
	$(PYTHON) -m akarel.dual_nodesets > $@

layout: build/layout/akarel_input_stage.gds build/layout/akarel_gain_network.gds \
	build/layout/akarel_output_stage.gds

build/layout/akarel_input_stage.gds: layout/akarel_input_stage.py layout/substrate_ties.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/akarel_input_stage.py

build/layout/akarel_gain_network.gds: layout/akarel_gain_network.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/akarel_gain_network.py

build/layout/akarel_output_stage.gds: layout/akarel_output_stage.py layout/substrate_ties.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/akarel_output_stage.py

# doc/*_layout.png are generated: layout/plot_layout.py renders each drawn block's GDS
DRAWN := input_stage gain_network output_stage
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/akarel_%.gds layout/plot_layout.py
	klayout -zz -rd cell=akarel_$* -r layout/plot_layout.py

# Magic's extractions, their parallel fingers merged for the whole-amplifier benches
extracted: build/extracted/akarel_input_stage.merged.spice build/extracted/akarel_gain_network.merged.spice \
	build/extracted/akarel_output_stage.merged.spice

build/extracted/akarel_input_stage.merged.spice: build/layout/akarel_input_stage.gds akarel/merge_fingers.py $(VENV)/ready
	PATH=$(BIN):$$PATH signoff extract signoff/input_stage.toml akarel_input_stage
	$(VENV)/bin/python -m akarel.merge_fingers build/extracted/akarel_input_stage.spice $@

build/extracted/akarel_gain_network.merged.spice: build/layout/akarel_gain_network.gds akarel/merge_fingers.py $(VENV)/ready
	PATH=$(BIN):$$PATH signoff extract signoff/gain_network.toml akarel_gain_network
	$(VENV)/bin/python -m akarel.merge_fingers build/extracted/akarel_gain_network.spice $@

build/extracted/akarel_output_stage.merged.spice: build/layout/akarel_output_stage.gds akarel/merge_fingers.py $(VENV)/ready
	PATH=$(BIN):$$PATH signoff extract signoff/output_stage.toml akarel_output_stage
	$(VENV)/bin/python -m akarel.merge_fingers build/extracted/akarel_output_stage.spice $@
