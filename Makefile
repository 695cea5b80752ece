SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := brunt_primary brunt_primary_esd brunt_secondary brunt_timer brunt_driver brunt_tmin brunt_clamp rx_tia
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MODE ?= PS
CORNER ?= typical
KV ?= 2
# hv, the specification's primaries, or lowcap, the option of the kit's ESD diodes
PRIMARY ?= hv

CELL_LAYOUTS := brunt_primary brunt_primary_esd brunt_secondary brunt_tmin brunt_clamp brunt_timer brunt_driver
LAYOUTS := $(CELL_LAYOUTS) brunt
GDS := $(LAYOUTS:%=build/gds/%.gds)
OWN := build/own/brunt_primary.spice build/own/brunt_primary_esd.spice build/own/brunt_tmin.spice build/own/brunt_clamp.spice
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlists layout model images test pytest kitrules signoff blocks crossings hbm noise overdrive supply testmode tlp sweep clean

all: netlists layout model

# NETLISTS
netlists: $(NETLISTS) build/lvs/brunt.spice

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# The top cell's LVS netlist is cells/brunt.spice with its metal resistors shorted.
build/lvs/brunt.spice: cells/brunt.spice brunt_tools/lvs.py
	python3 -m brunt_tools.lvs cells/brunt.spice $@

# LAYOUTS
# Each script draws one cell from the kit's PCells and prints the drawn metal resistance of its discharge path.
layout: $(GDS) $(OWN)

build/gds/%.gds: layout/%.py $(wildcard layout/common.py)
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r $<
	@test -s $@ || { echo "layout script $< wrote no $@"; exit 1; }

# The assembly reads the drawn cells' GDS and their metal, and writes the straps' beside its own.
build/gds/brunt.gds: $(filter-out build/gds/brunt_primary_esd.gds,$(CELL_LAYOUTS:%=build/gds/%.gds))

# OWN EXTRACTED NETLISTS
# The primaries are signed off as the kit's card reads each two-finger unit, one ng = 2 instance, which drops
# more than the two single fingers that Magic extracts, and the clamp is simulated as its ten-finger units.
# signoff extract writes Magic's netlist, and brunt_tools.netlist merges each unit's fingers back into one instance.
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract -D own_netlist="" signoff/$*.toml $*

build/own/%.spice: build/extracted/%.spice build/netlist/%.spice brunt_tools/netlist.py
	@mkdir -p build/own
	python3 -m brunt_tools.netlist $* build/extracted/$*.spice build/netlist/$*.spice $@

# Magic knows no ESD diode, and signoff extract refuses a cell of the kit's ESD cells, so the ESD primaries are
# signed off on their schematic's instances with the wiring capacitance of Magic's C-only extraction of the GDS.
build/own/brunt_primary_esd.spice: build/gds/brunt_primary_esd.gds build/netlist/brunt_primary_esd.spice \
		brunt_tools/wiring.py brunt_tools/netlist.py
	@mkdir -p build/own
	python3 -m brunt_tools.wiring brunt_primary_esd build/gds/brunt_primary_esd.gds build/netlist/brunt_primary_esd.spice $@

# VERILOG-A MODEL
model: build/model/brunt.osdi

build/model/brunt.osdi: model/brunt.va
	@mkdir -p build/model
	openvaf $< -o $@

# LAYOUT VIEWS
# The committed doc/img/CELL_layout.png pictures come from here.
# The clamp's top metals and cap plates cover its array, so its picture leaves out the cuts and the metals above
# Metal2, outlines Metal5 and the caps, and adds a zoom of its south-west corner.
CLAMP_VIEW := -rd hide=Cont,Via2,Via3,Via4,TopVia1,TopVia2,Vmim,Metal3,Metal4,TopMetal1,TopMetal2,ThickGateOx,Substrate,pSD \
	-rd outline=Metal5,MIM -rd zoom=-0.6,2,15.4,22

images: layout
	@for cell in $(LAYOUTS); do \
	  view=""; [ $$cell = brunt_clamp ] && view='$(CLAMP_VIEW)'; \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/img/$${cell}_layout.png \
	    -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp -rd width=600 -rd height=450 $$view -r layout/png.py || exit 1; \
	done

# CHECKS
test: netlists layout model pytest kitrules signoff

pytest:
	python3 -m pytest -q tests

# Three of the kit's layout rules (TM2.bR, TV2.d, LU.b) on every drawn cell and the assembly, which signoff's DRC
# does not report; brunt_tools/kitrules.py checks them as the Layout Rules read.
kitrules: layout
	python3 -m brunt_tools.kitrules signoff

signoff: netlists layout model
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES
# The arguments are checked before anything is built, so a bad one writes nothing.
# PRIMARY picks the configuration of hbm, noise and testmode.
hbm:
	@python3 -m brunt_tools.hbm --check '$(MODE)' '$(CORNER)' '$(KV)' '$(PRIMARY)'
	@$(MAKE) --no-print-directory netlists layout
	python3 -m brunt_tools.hbm '$(MODE)' '$(CORNER)' '$(KV)' '$(PRIMARY)'

noise:
	@python3 -m brunt_tools.primary '$(PRIMARY)' > /dev/null
	@$(MAKE) --no-print-directory netlists layout
	signoff sim $$(python3 -m brunt_tools.primary '$(PRIMARY)') noise --corner typical

overdrive: netlists layout
	signoff sim signoff/brunt.toml overdrive --corner typical,slow_hot,fast

testmode:
	@python3 -m brunt_tools.primary '$(PRIMARY)' > /dev/null
	@$(MAKE) --no-print-directory netlists layout
	signoff sim $$(python3 -m brunt_tools.primary '$(PRIMARY)') testmode --corner fast --at vdd=1.32 --at temp=85

# BLOCK BENCHES
# The macro's configuration judges neither the primary bench's forward drops nor the receiver's own bandwidth, so
# signoff run skips them there. The secondary's drop has its row in signoff/brunt_secondary.toml.
blocks: netlists layout
	signoff sim signoff/brunt.toml primary
	signoff sim signoff/brunt.toml tia_bw

# DATASHEET PLOTS
# The committed doc/img PNGs of pad capacitance, receiver noise, the worst 2 kV strikes and the clamp's TLP
# curves come from here.
# The worst strikes at slow_hot are ND for the pad and PS for the gate.
.PHONY: plots
plots: netlists layout
	python3 -m brunt_tools.plots
	@$(MAKE) --no-print-directory hbm MODE=ND CORNER=slow_hot KV=2
	@$(MAKE) --no-print-directory hbm MODE=PS CORNER=slow_hot KV=2
	cp build/hbm/hbm_nd_slow_hot_2kv.png build/hbm/hbm_ps_slow_hot_2kv.png doc/img/
	@$(MAKE) --no-print-directory tlp DEV=clamp WINDOW=early
	python3 -m brunt_tools.tlp --windows clamp typical doc/img/tlp_clamp.png

# SUPPLY EDGES
# Power-up ramps from 0.1 to 10 us and recovery edges from 50 ns, each ramp paired with one edge in a run, at every
# corner; outside CI. The table goes to build/supply/table.md.
supply: netlists layout
	python3 -m brunt_tools.supply 2

# CROSSINGS
# The crossing corners of the specification's ranges, once and outside CI; figures are kept in the design notes.
crossings: netlists layout
	crossings/run.sh | tee build/crossings.log

# MODEL SWEEP
# 0.5 to 8 kV in the four modes on the Verilog-A model, fitted at each corner; the table and doc/img/model_sweep.png
# come from here.
sweep: netlists layout model
	signoff sim signoff/brunt.toml sweep --corner typical,slow_hot,fast --out build/sweep
	python3 -m brunt_tools.sweep --report build/sweep doc/img/model_sweep.png | tee build/sweep/table.txt

# TLP
# 100 ns pulses through a 50 ohm line into one device at one corner, averaged over the early or the late window.
tlp:
	@python3 -m brunt_tools.tlp --check '$(DEV)' '$(WINDOW)' '$(CORNER)'
	@$(MAKE) --no-print-directory netlists layout
	python3 -m brunt_tools.tlp '$(DEV)' '$(WINDOW)' '$(CORNER)'

clean:
	rm -rf build
