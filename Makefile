CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
CROSSED := ss_cold_lowrc ss_hot_highrc ff_hot_lowrc_lowvdd ff_cold_highrc
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all modulator test pytest layout signoff blocks crossed agree_resolved convergence sizing png plots clean

all: test

# MAIN JOB
modulator: layout
	signoff sim signoff/dsm.toml modulator --corner tt --samples 0

# TESTS, as CI runs them
# pytest and the configurations run side by side from this one recipe, each into its own log,
# which is printed whole once it ends. Not from a make -j: under one the trim flow's own make
# took the jobserver and failed on a missing floorplan target. It fails if any of them fails.
test: layout
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & pids=$$!; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; set -- $$pids; \
	for log in pytest $(patsubst signoff/%.toml,signoff_%,$(CONFIGS)); do \
	  wait $$1 || { [ $$status -ne 0 ] || status=1; }; shift; \
	  echo "== $$log"; cat build/$$log.log; done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# LAYOUT
# Benches simulate Magic's extraction of the core with parallel unit transistors merged.
layout: build/extracted/core_merged.spice

build/layout/core.gds: layout/core.tcl
	mkdir -p build && $(MAGIC) layout/core.tcl > build/magic.log 2>&1 || (tail -20 build/magic.log; exit 1)

build/extracted/core_merged.spice: build/layout/core.gds ip/core.spice tools/merge_extracted.py
	signoff extract signoff/core.toml core
	$(PYTHON) tools/merge_extracted.py build/extracted/core.spice $@

png: build/layout/core.gds
	$(PYTHON_EXE) layout/png.py

# DATASHEET CURVES
plots: layout
	$(PYTHON) tools/plots.py

# DESIGN RUNS
sizing:
	$(PYTHON) -m model.sizing

blocks:
	@for corner in $(CORNERS); do \
	  for bench in g1_gain phases_gap refsw_settle comparator_dither; do \
	    signoff sim bench/blocks.toml $$bench --corner $$corner || exit 1; done; done
	signoff sim bench/blocks.toml comparator_offset --corner tt --samples 20

crossed: layout
	@for corner in $(CROSSED); do \
	  for bench in g1_gain phases_gap refsw_settle comparator_dither comparator_offset; do \
	    signoff sim bench/crossed.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

# model_agree's circuits with each corner's strobe grid (STROBE in bench/model_agree.py), not in CI
agree_resolved: layout
	@for corner in $(CORNERS); do \
	  MODEL_AGREE_STROBE_STEPS=1 signoff sim signoff/dsm.toml model_agree --corner $$corner \
	    --out build/agree_resolved/$$corner || exit 1; done

# The loop-filter decks that CI runs, each again at reltol 1e-5: trim_dac at its three corners,
# the offset and carry decks of seeds 1 to 3 at tt, and seeds 1 and 2 of the trim run (the DAC
# deck and the five points, seed 2 at 85 C and 1.89 V among them). Writes
# build/convergence/table/table.rst, which the design notes keep.
CONVERGENCE := build/convergence
# The candidate that held the offset decks of seeds 1 and 2 and seed 2's worst trim point within 2.2 uV
CONVERGENCE_SETTINGS ?= --setting "r4t7=.options reltol=1e-4 trtol=7"
convergence: layout
	@mkdir -p $(CONVERGENCE); status=0; \
	signoff sim signoff/dsm.toml trim --corner tt --samples 2 --out $(CONVERGENCE)/trim \
	  > $(CONVERGENCE)/trim.log 2>&1 & pids=$$!; \
	signoff sim signoff/dsm.toml trim_dac --samples 0 --out $(CONVERGENCE)/trim_dac \
	  > $(CONVERGENCE)/trim_dac.log 2>&1 & pids="$$pids $$!"; \
	signoff sim signoff/dsm.toml offset trim_carry --corner tt --samples 3 --out $(CONVERGENCE)/seeds \
	  > $(CONVERGENCE)/seeds.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 3 $(CONVERGENCE)/trim.log $(CONVERGENCE)/trim_dac.log $(CONVERGENCE)/seeds.log; exit $$status
	$(PYTHON) bench/convergence.py $(CONVERGENCE)/table $(CONVERGENCE)/trim_dac $(CONVERGENCE)/seeds \
	  $(CONVERGENCE)/trim $(CONVERGENCE_SETTINGS)

clean:
	rm -rf build
