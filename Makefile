PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS = asdm_comparator asdm_integrator
STUDY_SCHEMATICS = study_comparator_first study_comparator_a study_comparator_b
STUDY = benches/comparator_study/study.toml
CONFIGS = primitives asdm

.PHONY: all build layouts netlists checks signoff test clean study study-netlists characterise

all: build checks signoff

build: layouts netlists

layouts:
	$(PYTHON) -m lavtrimcells.cells.primitives
	$(PYTHON) -m lavtrimcells.cells.comparator
	$(PYTHON) -m lavtrimcells.cells.integrator
	$(PYTHON) -m lavtrimcells.cells.feedback
	$(PYTHON) -m lavtrimcells.cells.bias
	$(PYTHON) -m lavtrimcells.cells.asdm

netlists: $(SCHEMATICS:%=build/xschem/%.spice) build/xschem/asdm_feedback.spice build/xschem/asdm_bias.spice build/xschem/asdm.spice

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	test -s $@

# the sheets of the blocks that the top sheets instantiate
build/xschem/asdm_comparator.spice: $(wildcard xschem/asdm_comparator_*.sch xschem/asdm_comparator_*.sym)
build/xschem/asdm_integrator.spice: $(wildcard xschem/asdm_integrator_*.sch xschem/asdm_integrator_*.sym)
build/xschem/asdm_feedback.spice: $(wildcard xschem/asdm_feedback_*.sch xschem/asdm_feedback_*.sym)
build/xschem/asdm_bias.spice: $(wildcard xschem/asdm_bias_*.sch xschem/asdm_bias_*.sym)
build/xschem/asdm.spice: $(wildcard xschem/asdm_*.sch xschem/asdm_*.sym)

# every sheet of the cells as an SVG in doc/figures, committed with this target as its generator
.PHONY: figures
figures:
	mkdir -p doc/figures $(HOME)/.xschem
	$(PYTHON) -m lavtrimcells.schematic figures $(XSCHEMRC) xschem doc/figures $(SCHEMATICS) asdm_feedback asdm_bias asdm

# the MIM test cells hold no transistor, so the guard-ring check has nothing to judge in them
checks:
	set -e; ls build/gds/*.gds >/dev/null; for gds in build/gds/*.gds; do \
	  case $$gds in */prim_mim_*) ;; *) $(PYTHON) -m lavtrimcells.checks.guardring $$gds ;; esac; done

signoff:
	set -e; for config in $(CONFIGS); do signoff run signoff/$$config.toml; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

study-netlists: $(SCHEMATICS:%=build/xschem/%.spice) $(STUDY_SCHEMATICS:%=build/xschem/%.spice)

# the comparator study, outside CI: nominal corners with wiring, then the mismatch samples;
# signoff sim exits 1 on a missed row, which is a result of the study and does not stop the rest
study: study-netlists
	-signoff sim $(STUDY) first single preamp --schematic --samples 0 --out build/study/nominal
	-signoff sim $(STUDY) first_samples single_samples preamp_samples --schematic --samples 40 --corner slow --at code=0 --out build/study/slow_code0
	-signoff sim $(STUDY) first_samples single_samples preamp_samples --schematic --samples 40 --corner fast --at code=127 --out build/study/fast_code127
	-signoff sim $(STUDY) first_samples --schematic --samples 40 --corner tt --at code=15 --out build/study/tt_first
	-signoff sim $(STUDY) single_samples --schematic --samples 40 --corner tt --at code=11 --out build/study/tt_single
	-signoff sim $(STUDY) preamp_samples --schematic --samples 40 --corner tt --at code=8 --out build/study/tt_preamp
	-signoff sim $(STUDY) first_samples --schematic --samples 24 --seed 9001 --corner tt --at code=15 --out build/study/review_first
	-signoff sim $(STUDY) single_samples --schematic --samples 24 --seed 9001 --corner tt --at code=11 --out build/study/review_single
	-signoff sim $(STUDY) preamp_samples --schematic --samples 24 --seed 9001 --corner tt --at code=8 --out build/study/review_preamp
	-signoff sim $(STUDY) preamp --schematic --samples 0 --corner tt,slow --at load_wiring_ff=30,90,120,150 --out build/study/budget_loads
	-signoff sim $(STUDY) preamp --schematic --samples 0 --corner tt,slow --at coupling_wiring_ff=15,30 --out build/study/budget_coupling
	-signoff sim $(STUDY) preamp --schematic --samples 0 --corner tt,slow --at preamp_wiring_ff=90 --out build/study/budget_preamp
	-signoff sim $(STUDY) first preamp --schematic --samples 0 --corner tt --at temp=-40,125 --out build/study/held_temperature
	-signoff sim $(STUDY) preamp_gain --schematic --samples 0 --out build/study/gain

# the comparator on its extracted layout, outside CI: the whole trim table at the three corners for
# the datasheet, h at code 0, at the nominal code nearest 5 mV of each corner and at the top code over
# 40 samples, the whole trim bench over 10 samples at tt, the review draw of the study and the
# crossing corners, after make build; a missed figure is a result and does not stop the rest
CHARACTERISE = benches/trim/characterise.toml
NEAR_TT ?= 19
NEAR_SLOW ?= 14
NEAR_FAST ?= 27
characterise:
	-signoff sim $(CHARACTERISE) hand --schematic --samples 0 --out build/characterise/hand
	-signoff sim $(CHARACTERISE) trip --schematic --samples 0 --corner tt --out build/characterise/trip
	-signoff sim $(CHARACTERISE) trim --samples 0 --corner tt,slow,fast --at table=1 --out build/characterise/nominal
	-$(PYTHON) benches/trim/datasheet.py build/characterise/nominal/spec/trim build/characterise/comparator_h.csv \
	  "the whole trim tables of make characterise (build/characterise/nominal) on commit $$(git rev-parse --short HEAD)"
	-signoff sim $(CHARACTERISE) trim --samples 40 --corner tt --at code=0,$(NEAR_TT),255 --out build/characterise/tt
	-signoff sim $(CHARACTERISE) trim --samples 40 --corner slow --at code=0,$(NEAR_SLOW),255 --out build/characterise/slow
	-signoff sim $(CHARACTERISE) trim --samples 40 --corner fast --at code=0,$(NEAR_FAST),255 --out build/characterise/fast
	-signoff sim $(CHARACTERISE) trim --samples 10 --corner tt --at table=1 --out build/characterise/table
	-signoff sim $(CHARACTERISE) trim --samples 24 --seed 9001 --corner tt --at code=$(NEAR_TT) --out build/characterise/review
	-signoff sim $(CHARACTERISE) trim --samples 0 --corner ss_cold,ff_hot_low,sf,fs --out build/characterise/crossings

# the integrator at the crossing corners on its extracted layout, and the hand check of its load
# noise at tt on the schematic, outside CI, after make build; a missed figure is a result and does
# not stop the rest
INTEGRATOR_CHARACTERISE = benches/integrator/characterise.toml
.PHONY: characterise-integrator
characterise-integrator: netlists
	-signoff sim $(INTEGRATOR_CHARACTERISE) integrator headroom offset noise cmfb --corner ss_cold,ff_hot_low,sf,fs,ss_caplow,ff_caphigh --out build/characterise/integrator_crossings
	-signoff sim $(INTEGRATOR_CHARACTERISE) noise_hand --schematic --corner tt --out build/characterise/integrator_hand

# the cost of a limit cycle of the extracted loop against the yardstick deck, outside CI, after make build
.PHONY: cost
cost:
	signoff extract signoff/asdm.toml asdm_comparator asdm_integrator
	signoff sim benches/cost/cost.toml cost cost_asdm --corner tt --out build/cost

# the feedback bridge and the bias block on their extracted layouts outside CI, after make build: the
# supply and temperature corners of the range and the spread of I_fb over 40 mismatch samples at tt;
# a missed figure is a result and does not stop the rest
FEEDBACK_CHARACTERISE = benches/feedback/characterise.toml
.PHONY: characterise-feedback
characterise-feedback:
	-signoff sim $(FEEDBACK_CHARACTERISE) feedback bias --samples 0 --out build/characterise/feedback_crossings
	-signoff sim $(FEEDBACK_CHARACTERISE) feedback bias --samples 40 --corner tt --out build/characterise/feedback_mismatch

# the whole modulator at the crossing corners, outside CI, after make build
.PHONY: characterise-asdm
characterise-asdm: netlists
	-signoff sim benches/asdm/characterise.toml startup supply --corner ss_cold,ff_hot_low,sf,fs,ss_caplow,ff_caphigh --out build/characterise/asdm_crossings

# the spectrum and the staircase of the sndr run at tt as small SVGs in doc/figures, after make signoff
.PHONY: plots
plots:
	$(PYTHON) benches/asdm/plots.py build/signoff/asdm/spec/sndr/tt doc/figures
