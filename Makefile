CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
PYTHON ?= python3

.PHONY: all modulator test pytest signoff blocks sizing clean

all: test

# MAIN JOB
modulator:
	signoff sim signoff/dsm.toml modulator --corner tt

# TESTS, as CI runs them
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# DESIGN RUNS
sizing:
	$(PYTHON) -m model.sizing

blocks:
	@for corner in $(CORNERS); do \
	  for bench in g1_gain phases_gap refsw_settle comparator_dither; do \
	    signoff sim bench/blocks.toml $$bench --corner $$corner || exit 1; done; done
	signoff sim bench/blocks.toml comparator_offset --corner tt --samples 20

clean:
	rm -rf build
