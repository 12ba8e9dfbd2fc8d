SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/scofab.toml
# signoff gets every core for the models configuration. Each planted fault gets its -j divided by the number
# of faults for its three corners, so with fewer jobs a fault's corners run one after another. The drawn
# blocks' configurations run beside it with half of the cores, for the detector's fifteen extracted runs.
JOBS ?= $(shell nproc)
SIDE_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 3 ? n / 2 : 1 )))

.PHONY: all cosim models setup test check loop flow tuning crossings phase-noise signoff datasheet clean

all: cosim layout

# COSIM BEGIN
COSIM_SOURCES := benches/cosim/scofab_integ_cosim.sv rtl/scofab_integ.sv rtl/scofab_integ_step.sv

cosim: build/cosim/scofab_integ.vvp

build/cosim/scofab_integ.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(COSIM_SOURCES)

# ngspice lowers the case of sim_args paths, so the .vvp is linked into the run folder.
.PHONY: loop-behavioural
loop-behavioural: build/cosim/scofab_integ.vvp
	mkdir -p build/loop-behavioural
	ln -sf ../cosim/scofab_integ.vvp build/loop-behavioural/scofab_integ.vvp
	printf 'set num_threads=1\nset ngbehavior=hsa\n' > build/loop-behavioural/.spiceinit
	cd build/loop-behavioural && ngspice -b ../../benches/loop_behavioural.sp > loop_behavioural.log 2>&1
# COSIM END

# MODELS BEGIN
# The real-number loop with a fit from tests/cases/model, in Icarus and in Verilator; the model bench builds
# its own Verilator program in each run folder, from the file lists in scofab/model.py.
MODEL_SOURCES := models/scofab_phase_pkg.sv models/scofab_bias_model.sv models/scofab_pfdcp_model.sv \
	models/scofab_bbpd_model.sv models/scofab_dac_model.sv models/scofab_vco_model.sv \
	models/scofab_divider_model.sv models/scofab_loop_model_tb.sv $(wildcard rtl/*.sv)
MODEL_FIT := import json, pathlib; from scofab import model; \
	fit = model.Fit(**json.loads(pathlib.Path('tests/cases/model/fit_tt.json').read_text()))

models: build/models/loop_model.vvp build/models/verilator/obj/scofab_loop_model_tb

build/models/loop_model.vvp: $(MODEL_SOURCES) tests/cases/model/fit_tt.json scofab/model.py
	mkdir -p $(@D)
	$(PYTHON) -c "$(MODEL_FIT); model.build('$(@D)', fit)"

build/models/verilator/obj/scofab_loop_model_tb: $(MODEL_SOURCES) tests/cases/model/fit_tt.json scofab/model.py
	mkdir -p build/models/verilator
	$(PYTHON) -c "$(MODEL_FIT); model.verilate('build/models/verilator', fit)"
# MODELS END

test: all
	$(PYTHON) -m pytest -q tests

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The plot is drawn and every row's verdict printed before a missed row or a failed run stops make.
loop: all
	status=0; signoff sim $(CONFIG) loop --corner tt --out build/loop || status=$$?; \
	$(PYTHON) -m scofab.plots lock build/loop/spec/loop/tt/lock_errors.csv build/loop/lock_transient.png \
		--title "Lock at tt, N = 20 (schematic, loop bench, two-run form)" || status=1; \
	exit $$status

# The logic through the stock OpenROAD flow, timed at its slow and fast corners; figures in the flow note
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flow

# Tuning curves of a vco bench run at tt, for the README
tuning: all
	signoff sim $(CONFIG) vco --corner tt --out build/tuning
	$(PYTHON) -m scofab.plots tuning build/tuning/spec/vco/tt/tuning.csv build/tuning/tuning.png \
		--title "Ring tuning at tt (schematic, vco bench)"

# Each block's bench at the crossings of the specification's ranges, outside CI; a bench that fails
# there does not stop the others, and the target fails at the end
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
crossings: all
	mkdir -p build/crossings; status=0; for corner in $(CROSSINGS); do for bench in dac sampler pfdcp vco; do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
			> build/crossings/$$bench-$$corner.log 2>&1 || { echo "$$bench at $$corner failed"; status=1; }; \
	done; done; exit $$status

# Phase noise by source from the jitter budget of a model bench run, for example
# make phase-noise RUN=build/model-tt/spec/model/tt
PHASE_CORNER = $(notdir $(patsubst %/,%,$(RUN)))
phase-noise:
	$(PYTHON) -m scofab.plots phase-noise $(RUN) doc/plots/phase_noise_$(PHASE_CORNER).png \
		--title "Phase noise by source at $(PHASE_CORNER), after the loop (schematic, estimate)"

signoff: all
	@echo "Open items (signoff/pending):"; cat signoff/pending
	mkdir -p build; status=0; side=""; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
		name=$$(basename $$config .toml); \
		signoff run -j $(SIDE_JOBS) $$config > build/$$name.signoff.log 2>&1 & side="$$side $$!:$$name"; \
	done; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	for entry in $$side; do \
		wait $${entry%%:*} || status=1; \
		echo "signoff run of signoff/$${entry#*:}.toml:"; cat build/$${entry#*:}.signoff.log; \
	done; \
	exit $$status

# The datasheet from a whole signoff run; signoff records no commit, so COMMIT must name the run's
RUN ?= build/signoff/scofab
COMMIT ?=
ORIGIN ?= a clean clone
datasheet:
	$(PYTHON) -m scofab.datasheet $(RUN) doc/datasheet.md --commit "$(COMMIT)" --origin "$(ORIGIN)"

# README's test command
check: test signoff

clean:
	rm -rf build

# LAYOUT BEGIN
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/scofab_pfdcp.gds

build/layout/scofab_pfdcp.gds: layout/scofab_pfdcp.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/scofab_pfdcp.tcl < /dev/null > $(@D)/scofab_pfdcp.log 2>&1 \
		|| { tail -20 $(@D)/scofab_pfdcp.log; exit 1; }
	grep -q '^scofab_pfdcp: ' $(@D)/scofab_pfdcp.log || { tail -20 $(@D)/scofab_pfdcp.log; exit 1; }
# LAYOUT END
