SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/enkshapedpump.toml
export TMPDIR := /tmp

.PHONY: all build test pytest signoff pending en-glitch crossings clean

all: build
	signoff sim $(CONFIG) regulation --corner tt

build: shaper

include rtl/shaper.mk

test: build shaper-check pytest signoff pending

pytest:
	python3 -m pytest -q tests rtl/tests

# Every configuration whole; a FAIL stops the run, OPEN is printed with its pending rows.
signoff:
	@for config in $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Recorded run: EN-low pulses of 50 ns and 200 ns during regulation
en-glitch: build
	signoff sim $(CONFIG) en_glitch --corner tt

# Recorded run, outside CI: each block's shortest testbench at the crossings of the specification's
# ranges that the locked corners leave out (doc/crossings.rst)
CROSSING_CORNERS := ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := divider_dc ota_block ota_start powerdown wakeup
crossings: build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

clean:
	rm -rf build
