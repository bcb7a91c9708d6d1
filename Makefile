PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := sesvat_core sesvat_ota_lin sesvat_ota_mat sesvat_bias sesvat_ctrl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/sesvat.toml
BENCH ?= main
CORNER ?= tt

.PHONY: all deps netlists sim characterise test unit lock clean

all: netlists

# LEAF NETLISTS
# xschem needs a writable ~/.xschem, so it gets a home of its own under build/.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# ONE BENCH AT ONE CORNER
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MAIN JOB AND TESTS
deps:
	python3 -m pip install --quiet -r requirements.txt

characterise: deps netlists
	signoff run $(CONFIG)

unit: deps
	python3 -m pytest -q tests

test: unit netlists
	@cat signoff/pending
	signoff run $(CONFIG)

# LOCKED LIMITS
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
