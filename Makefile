PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = asdm_comparator
CONFIGS = primitives asdm

.PHONY: all build layouts netlists checks signoff test clean

all: build checks signoff

build: layouts netlists

layouts:
	$(PYTHON) -m lavtrimcells.cells.primitives
	$(PYTHON) -m lavtrimcells.cells.comparator

netlists: $(SCHEMATICS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	test -s $@

checks:
	set -e; for gds in build/gds/*.gds; do $(PYTHON) -m lavtrimcells.checks.guardring $$gds; done

signoff:
	set -e; for config in $(CONFIGS); do signoff run signoff/$$config.toml; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
