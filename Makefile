SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := brunt_primary brunt_secondary brunt_timer brunt_driver brunt_clamp rx_tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MODE ?= PS
CORNER ?= typical
KV ?= 2

.PHONY: all netlists test pytest signoff unpowered blocks hbm noise testmode tlp clean

all: netlists

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# CHECKS
test: netlists pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES
# The arguments are checked before anything is built, so a bad one writes nothing.
hbm:
	@python3 -m brunt_tools.hbm --check '$(MODE)' '$(CORNER)' '$(KV)'
	@$(MAKE) --no-print-directory netlists
	python3 -m brunt_tools.hbm '$(MODE)' '$(CORNER)' '$(KV)'

noise: netlists
	signoff sim signoff/brunt.toml noise --corner typical

testmode: netlists
	signoff sim signoff/brunt.toml testmode --corner fast --at vdd=1.32 --at temp=85

# UNPOWERED BENCHES AT EVERY CORNER
# The locked HBM and hold rows give no reason for a bench without a supply, so signoff run leaves them open.
# Until the lock carries that reason, this prints their figures corner by corner, and judges nothing.
UNPOWERED := hbm_ps hbm_ns hbm_pd hbm_nd hold
CORNERS := typical slow fast slow_hot fast_cold

unpowered: netlists
	@mkdir -p build/unpowered
	@for bench in $(UNPOWERED); do \
	  ( for corner in $(CORNERS); do \
	      at=$$(case $$bench in hbm_*) echo "--at kv=2";; esac); \
	      signoff sim signoff/brunt.toml $$bench --corner $$corner $$at || exit 1; \
	    done ) > build/unpowered/$$bench.log 2>&1 & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat $(UNPOWERED:%=build/unpowered/%.log); exit $$status

# BLOCK BENCHES
# The primary forward drop and the receiver's own bandwidth are judged by no row, so signoff run skips them.
blocks: netlists
	signoff sim signoff/brunt.toml primary
	signoff sim signoff/brunt.toml tia_bw

tlp:
	@echo "make tlp is not built yet; it is listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
