# Outrect build: leaf netlists, the logic's cosim library, then tests and sign-off
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.PHONY: all netlists cosim system test pytest signoff clean
all: netlists cosim

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the rule checks for the subcircuit
build/spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/spice build/xschem_home/.xschem
	@rm -f $@
	cd xschem && HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

include rtl/cosim.mk

system: all
	signoff sim signoff/outrect.toml system --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/outrect.toml

test: all pytest signoff

clean:
	rm -rf build
