# Outrect build: leaf netlists, the logic's cosim library, then tests and sign-off
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
PYTHON_EXE ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout layout_png cosim system test pytest signoff clean
all: netlists layout cosim

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so each netlist rule checks for the subcircuit.
# $(1) is extra Tcl for the netlister.
define netlist
@mkdir -p $(@D) build/xschem_home/.xschem
@rm -f $@
cd xschem && HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschemrc \
  --tcl 'set top_is_subckt 1; $(1)set undo_type memory' -o $(CURDIR)/$(@D) $*.sch >/dev/null
@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
endef

build/spice/%.spice: xschem/%.sch xschem/xschemrc
	$(call netlist,)

# LVS view of a drawn block, without the wire estimates (lvs_ignore=open) that its extraction replaces
build/lvs/%.spice: xschem/%.sch xschem/xschemrc
	$(call netlist,set lvs_ignore 1; )

# Drawn blocks, each from its own Magic script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/gds/rect_delay.gds build/gds/rect_comparator.gds build/gds/rect_bridge.gds
LVS_NETLISTS := $(patsubst build/gds/%.gds,build/lvs/%.spice,$(LAYOUTS))

layout: $(LAYOUTS) $(LVS_NETLISTS)

build/gds/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/gds/$*.log"; exit 1; }

# Snapshots for the design notes, committed
layout_png: $(patsubst build/gds/%.gds,doc/%_layout.png,$(LAYOUTS))

doc/%_layout.png: build/gds/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 1400

include rtl/cosim.mk

system: all
	signoff sim signoff/outrect.toml system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Drawn blocks are checked in their own analog configurations
CONFIGS := signoff/outrect.toml signoff/rect_delay.toml signoff/rect_bridge.toml signoff/crossings.toml

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all pytest signoff

clean:
	rm -rf build

# Block benches at the crossings of the specification's ranges, once, outside CI
CROSSING_BENCHES := trim latch supervisor bias_start reference supply_start regulator_ac bandgap_ac clamp_ac pg_dip
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives

.PHONY: crossings mismatch300
crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/offline.toml $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
	    > build/crossings/$$bench.$$corner.log 2>&1 \
	    || echo "$$bench at $$corner failed, see build/crossings/$$bench.$$corner.log"; \
	done; done

# The bandgap's 300-sample mismatch run at typical, -20 and 85 C (design review, DR7)
mismatch300: all
	signoff sim signoff/outrect.toml reference --corner tt --samples 300 --at temp=-20,85

# Supply state of the small-signal benches, from rail steps at slow_cold and tt (writes benches/supply_state.inc)
.PHONY: supply_state
supply_state: all
	for corner in slow_cold tt; do signoff sim benches/offline.toml supply_state --corner $$corner --out build/supply_state/$$corner || exit 1; done
	cd benches && $(PYTHON) make_supply_state.py

# Running state of the held-rail benches, from a held-rail run at typical (writes benches/running.inc),
# then the carrier amplitude of every whole-circuit run from it (writes benches/amplitude.inc)
.PHONY: running amplitude
running: all
	signoff sim benches/offline.toml running_state --corner tt
	$(PYTHON) benches/make_running.py
	$(PYTHON) benches/make_amplitude.py

amplitude: all
	$(PYTHON) benches/make_amplitude.py
