# LNA build, simulation and sign-off

PYTHON ?= python3
SHELL := /bin/bash
SIGNOFF ?= signoff
# The benches of the main job; the model and compression benches take minutes and run with the sign-off
BENCHES = ac noise noise_gate loop kick sparams twotone whole supply model_ac gain_step mode
# Cores for the main job's simulations
JOBS ?= $(shell nproc)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables analysis gds sim plots blocks crossings model-records model-spots pytest signoff test clean

all: analysis

# Build the transistor tables from ngspice sweeps
tables: build/tables/noise_fit.csv

build/tables/noise_fit.csv: design/gmid.py design/noise_fit.py design/tables.py
	$(PYTHON) design/gmid.py
	$(PYTHON) design/noise_fit.py

# Size the core from the tables, and print the input stack at the five corners
analysis: tables
	$(PYTHON) design/analysis.py --sweep --stack

# Draw the core from its layout script
gds: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py layout/mos_rows.py layout/passives.py
	$(PYTHON) layout/lna_core.py --out $@

# signoff sim exits 1 when any row is missed, open or not, so that status passes here with a note and
# make test judges the rows against signoff/pending; a row that gave no value, or any other status, stops.
define sim_missed_ok
	@mkdir -p build
	@$(SIGNOFF) sim $(1) | tee build/$(2).log; \
	status=$${PIPESTATUS[0]}; \
	if [ $$status -eq 1 ] && ! grep -q "not measured" build/$(2).log; then \
		echo "make $(2): the rows missed above are judged by make test against signoff/pending"; \
	elif [ $$status -ne 0 ]; then exit $$status; fi
endef

# Run the benches at the typical corner on the extracted core and print their figures and rows
sim: analysis gds
	$(call sim_missed_ok,signoff/lna.toml $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/sim,sim)

# Run every block testbench at the five corners, by hand and outside the sign-off
blocks:
	benches/blocks/run_corners.sh cgm_bias_op.sp cgm_bias_start.sp gate_replica_op.sp lna_core_ac.sp sf_buffer_ac.sp sf_buffer_tran.sp

# Run the shortest benches at the crossings of the specification's ranges, by hand and outside the sign-off
crossings: gds
	$(PYTHON) benches/crossings.py

# Draw the datasheet's curves from fresh runs, and the layout picture
plots: gds
	$(call sim_missed_ok,signoff/lna.toml ac --samples 0,plots-ac)
	$(call sim_missed_ok,signoff/lna.toml twotone --samples 0,plots-twotone)
	$(call sim_missed_ok,signoff/lna.toml whole --samples 0,plots-whole)
	$(call sim_missed_ok,signoff/lna.toml model --samples 0,plots-model)
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/plot_layout.py

# Run the model's long records at every corner from fresh cards
model-records: gds
	$(call sim_missed_ok,signoff/lna.toml model --samples 0 --out build/records_work/signoff,model-records)
	$(PYTHON) model/records.py model

# Check one spot of each record against the extracted transistors at every corner
model-spots: gds
	$(call sim_missed_ok,signoff/lna.toml model --samples 0 --out build/records_work/signoff,model-spots)
	$(PYTHON) model/records.py spots

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration; SIGNOFF FAIL or ERROR stops here
signoff: analysis gds
	@mkdir -p build
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
		status=$${PIPESTATUS[0]}; \
		[ $$status -eq 0 ] || exit $$status; \
	done

test: analysis pytest signoff

clean:
	rm -rf build
