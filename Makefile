PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := sesvat_core sesvat_ota_lin sesvat_ota_mat sesvat_bias sesvat_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/sesvat.toml
# the drawn core (DRC and LVS in a minute), then the crossings, beside the whole circuit
SHORT_CONFIGS := signoff/sesvat_core.toml signoff/sesvat_cross.toml
BENCH ?= main
CORNER ?= tt

.PHONY: all deps netlists sim characterise test unit lock clean layout layout-png layout-rc layout-merged model-sweep datasheet datasheet-plots records converge

comma := ,
space := $(subst ,, )

all: netlists

# LEAF NETLISTS
# xschem needs a writable ~/.xschem, so it gets a home of its own under build/.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# LAYOUT OF THE CORE
# Magic draws sesvat_core with the kit's generators and writes the GDS and
# its capacitance-only extraction (resistor ends added) to build/layout.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
layout: build/layout/sesvat_core.gds

build/layout/sesvat_core.gds: layout/sesvat_core.tcl
	$(MAGIC) layout/sesvat_core.tcl

layout-png: build/layout/sesvat_core.gds
	$(PYTHON_EXE) doc/plot_layout.py build/layout/sesvat_core.gds doc/sesvat_core_layout.png

# The extraction with each device's fingers merged, for studies of run time
# (the note "Layout: merged fingers in the extracted core"). Sign-off
# simulates the extraction as drawn.
layout-merged: build/layout/sesvat_core_merged.spice

build/layout/sesvat_core_merged.spice: build/layout/sesvat_core.gds layout/merge_fingers.py | deps
	$(PYTHON) layout/merge_fingers.py build/layout/sesvat_core.spice $@

# Resistance and capacitance extraction, recorded once by hand (not in CI):
# each arm, each replica resistor and the shunt path, against a unit drawn
# alone.
layout-rc: layout/sesvat_core.tcl
	LAYOUT_RC=1 $(MAGIC) layout/sesvat_core.tcl

# ONE BENCH AT ONE CORNER
sim: deps netlists
	$(WITH_VENV) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# PYTHON
# The packages go into a virtual environment of the first python3 on PATH,
# because a Debian system Python refuses pip installs (PEP 668). signoff runs
# each bench's post command through PATH, so the environment's bin goes first.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

deps: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	@test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

$(VENV)/requirements-doc.stamp: $(VENV)/requirements.stamp requirements-doc.txt
	$(PYTHON) -m pip install --quiet -r requirements-doc.txt
	@touch $@

# MAIN JOB AND TESTS

# Every configuration runs even when an earlier one fails, so that one run
# shows every open item. The whole circuit sets the wall time, so it starts
# first and its report is printed when it ends. The core and the crossings
# run beside it, one after the other, on a share of the cores (an eighth,
# at least one) and the whole circuit has the rest.
CORES := $(shell nproc)
SIDE_JOBS := $(shell c=$(CORES); echo $$(( c / 8 > 1 ? c / 8 : 1 )))
WHOLE_JOBS := $(shell c=$(CORES); s=$(SIDE_JOBS); echo $$(( c > s ? c - s : 1 )))

characterise: deps netlists layout
	@mkdir -p build; status=0; export $(WITH_VENV); \
	echo "whole circuit on $(WHOLE_JOBS) cores, core and crossings on $(SIDE_JOBS)"; \
	signoff run -j $(WHOLE_JOBS) $(CONFIG) > build/characterise.log 2>&1 & whole=$$!; \
	for config in $(SHORT_CONFIGS); do signoff run -j $(SIDE_JOBS) $$config || status=1; done; \
	wait $$whole || status=1; cat build/characterise.log; exit $$status

unit: deps
	$(PYTHON) -m pytest -q tests

test: unit
	@cat signoff/pending
	$(MAKE) characterise

# MODEL SWEEP
# Too long for CI: the model bench at each locked corner, then the model
# over its whole range from that corner's fit. The record, failures too,
# is doc/model_sweep.md.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
MODEL_RUNS := build/signoff/$(basename $(notdir $(CONFIG))).sim.model/spec/model

model-sweep: deps netlists layout
	@rm -rf build/model_sweep && mkdir -p build/model_sweep
	@status=0; export $(WITH_VENV); for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner || status=1; \
	  mkdir -p build/model_sweep/$$corner; \
	  cp -r $(MODEL_RUNS)/$$corner/. build/model_sweep/$$corner/ || status=1; \
	done; \
	$(PYTHON) -m measure.model sweep build/model_sweep doc/model_sweep.md $(MODEL_CORNERS) || status=1; \
	exit $$status

# RECORDS OF THE TONE TRANSIENTS
# Too long for CI. The four tone transients at the five corners, each rerun
# with the tone on throughout and, at tt and the corner that binds it, at a
# tenth of the solver tolerance (longest runs first); then their CPU time
# against RECORD_BASE in one run at tt. Recorded in doc/notes/tone-gating.md.
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TENTH_RUNS := enable/tt enable/ss_hot step_down/tt step_down/ss_cold step_up/tt step_up/ss_hot main/tt main/ss_cold
RECORD_JOBS ?= $(shell nproc)
RECORD_BASE ?= ef02f34

records: deps netlists layout
	@status=0; export $(WITH_VENV); \
	signoff sim $(CONFIG) main step_up step_down enable --corner $(subst $(space),$(comma),$(RECORD_CORNERS)) \
	  -j $(RECORD_JOBS) --out build/records > build/records.log 2>&1 || status=1; \
	{ for run in $(TENTH_RUNS); do echo "tenth $$run"; done; \
	  for bench in enable step_down main step_up; do \
	    for corner in $(RECORD_CORNERS); do echo "throughout $$bench/$$corner"; done; \
	  done; } \
	| while read kind run; do \
	    case $$run in step_*) figure=settle ;; *) figure=$${run%%/*} ;; esac; \
	    echo "$$kind build/records/spec/$$run $$figure"; \
	  done | xargs -P $(RECORD_JOBS) -L 1 benches/variant.sh || status=1; \
	$(PYTHON) -m measure.compare build/records throughout > build/records.throughout.md || status=1; \
	$(PYTHON) -m measure.compare build/records tenth > build/records.tenth.md || status=1; \
	benches/cpu_time.sh $(RECORD_BASE) tt $(RECORD_JOBS) || status=1; \
	exit $$status

# DATASHEET
# The datasheet's own testbenches at tt, then its curves from a whole run
# (build/signoff/sesvat, left by `signoff run signoff/sesvat.toml`) and
# these testbenches. Recorded in doc/datasheet.md, not in CI.
DATASHEET_BENCHES := ds_mute ds_range ds_ibias ds_supply ds_psrr ds_ripple ds_ripple_slow ds_ripple_check ds_level ds_power
DATASHEET_RUN ?= build/signoff/sesvat

datasheet: deps netlists layout
	$(WITH_VENV) signoff sim doc/datasheet.toml $(DATASHEET_BENCHES) --corner tt -j 2 --out build/datasheet/tt
	$(MAKE) datasheet-plots

datasheet-plots: $(VENV)/requirements-doc.stamp
	$(PYTHON) doc/plot_datasheet.py $(DATASHEET_RUN) build/datasheet/tt

# CONVERGENCE OF THE TONE READINGS
# Not in CI (about three CPU-hours): the whole circuit from its operating point
# at three corners, three control levels and two tone levels, at the chosen
# tolerance and a tenth of it (a hundredth at two cases), then a control step in a
# quiet stretch at three maximum steps, then the two-tone benches at a tenth
# of their tolerance and at half their step. The model includes come from
# signoff's own run folders. The record is doc/notes/transient-convergence.md.
CONVERGE := build/converge

converge: deps netlists layout
	$(WITH_VENV) signoff sim $(CONFIG) power --corner tt,ss_cold,ss_hot -j 3 --out $(CONVERGE)/models
	$(WITH_VENV) signoff sim $(CONFIG) iip3_min iip3_mid iip3_max --corner tt,ss_hot -j 3 --out $(CONVERGE)/iip3
	$(PYTHON) -m measure.converge cause $(CONVERGE)/models/spec/power $(CONVERGE)/runs
	$(PYTHON) -m measure.converge tone $(CONVERGE)/models/spec/power $(CONVERGE)/runs
	$(PYTHON) -m measure.converge quiet $(CONVERGE)/models/spec/power $(CONVERGE)/runs
	$(PYTHON) -m measure.converge iip3 $(CONVERGE)/iip3/spec $(CONVERGE)/runs
	$(PYTHON) -m measure.converge table $(CONVERGE)/iip3/spec $(CONVERGE)/runs > $(CONVERGE)/table.md
	@cat $(CONVERGE)/table.md

# LOCKED LIMITS
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
