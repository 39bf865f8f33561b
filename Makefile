SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/enkshapedpump.toml
export TMPDIR := /tmp

.PHONY: all build gds netlists pictures test wide-space pytest signoff pending load-step crossings model-check model-compare clean

all: build
	signoff sim $(CONFIG) regulation --corner tt

build: shaper gds netlists

include rtl/shaper.mk

# The shaper's self-check runs inside signoff, as the bench shaper_bench
test: build wide-space pytest signoff pending

# LAYOUT
# The kit's PCell library writes its code to fixed files under /tmp as it loads, so the scripts run one at a time.
DRAWN := pump_switches gate_driver ota
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module))

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py cells/%.spice
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

build/gds/gate_driver.gds: | build/gds/pump_switches.gds
build/gds/ota.gds: | build/gds/gate_driver.gds

# Magic's capacitance extraction, with each MOS's fingers merged back into one device
netlists: gds
	for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
		python3 layout/merge_fingers.py build/extracted/$$cell.spice build/netlist/$$cell.spice || exit 1; \
	done

# The kit's space rules beside wide metal lines, between separate shapes: the kit's deck, as signoff
# runs it, does not report them there (layout/wide_space.py). A marker fails the target.
wide-space: gds
	python3 layout/wide_space.py $(DRAWN:%=build/gds/%.gds)

# The layout pictures in doc/ are written by this target
pictures: gds
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

pytest:
	python3 -m pytest -q tests rtl/tests

# Every configuration whole; a FAIL fails the target, OPEN is printed with its pending rows. The drawn
# blocks' configurations run one after another beside the macro's, whose runs fill the cores for hours,
# and their log is printed after the macro's. Every 10 minutes a progress line gives the number of the
# macro's run logs with a finished analysis (bias_start's runs hold two analyses, and count from the
# first) and the ngspice processes running, so that a run stopped from outside still shows how far it
# got; it judges nothing. Its sleep is ended with it, so that no process outlives the target.
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(SIGNOFF_CONFIGS))
MACRO_RUNS := build/signoff/$(basename $(notdir $(CONFIG)))/spec
signoff:
	@mkdir -p build
	@( for config in $(BLOCK_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done ) > build/signoff_blocks.log 2>&1 & blocks=$$!; \
	( trap 'kill $$nap 2>/dev/null; exit 0' TERM; nap=; start=$$(date +%s); \
	  while sleep 600 </dev/null >/dev/null 2>&1 & nap=$$!; wait $$nap; do \
		finished=$$(grep -l 'Total analysis time' $(MACRO_RUNS)/*/*/run.log 2>/dev/null | wc -l); \
		running=$$(grep -lx ngspice /proc/[0-9]*/comm 2>/dev/null | wc -l); \
		echo "progress: $$(( ($$(date +%s) - start) / 60 )) min, $$finished macro runs finished, $$running ngspice running, load $$(cut -d' ' -f1-3 /proc/loadavg)"; \
	done ) & progress=$$!; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG); macro=$$?; \
	kill $$progress; \
	wait $$blocks; status=$$?; \
	cat build/signoff_blocks.log; \
	echo "== exit status: $(CONFIG) $$macro, drawn blocks $$status"; \
	[ $$macro -eq 0 ] && [ $$status -eq 0 ]

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Recorded run: the load stepped 0 to 100 uA and back with 10 ns edges, at tt and ss_cold
load-step: build
	signoff sim $(CONFIG) load_step --corner tt,ss_cold --out build/signoff/load_step

# Recorded run, outside CI: each block's shortest testbench at the crossings of the specification's
# ranges that the locked corners leave out (doc/crossings.rst)
CROSSING_CORNERS := ss_hot_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := ota_block ota_start shaper_wake powerdown wakeup
crossings: build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# The model's own row on a short record, without the transistor regulation (about a minute). The record
# leaves model_ripple unmeasured, so signoff sim exits non-zero: read the row model_vout.
model-check: build
	signoff sim $(CONFIG) model --corner tt --at transistors=0 --out build/signoff/model_check

# Recorded run, outside CI: the model against the transistors over one round with either clock, at tt,
# with the pictures in doc/ (doc/model.rst). The two transistor runs take about 20 CPU minutes each.
model-compare: build
	signoff sim -j 2 $(CONFIG) round --corner tt --at fixed=0,1 --out build/signoff/round
	signoff sim $(CONFIG) model_round --corner tt --out build/signoff/model_round
	PYTHONPATH=. python3 benches/model_compare.py build/signoff/round/spec/round \
	  build/signoff/model_round/spec/model_round/tt doc > build/model_compare.log 2>&1; \
	  status=$$?; cat build/model_compare.log; exit $$status

# Recorded run, outside CI: each block's current from VDD and VOUT at tt, no load and 100 uA
# (doc/supply_table.rst). The probed copy of the top is written first, since the deck includes it.
SUPPLY_OUT := build/signoff/supply_table
.PHONY: supply-table
supply-table: build
	PYTHONPATH=. python3 benches/supply_probe.py cells/enkshapedpump.spice build/supply_table/enkshapedpump_probed.spice
	run="on $$(date -u +%F) from commit $$(git rev-parse --short HEAD)"; \
	  git diff --quiet HEAD -- . ':(exclude)doc/supply_table.rst' || run="$$run with local changes"; \
	  signoff sim $(CONFIG) supply_table --corner tt --at iload=0,1e-4 --out $(SUPPLY_OUT) -j 2 && \
	  PYTHONPATH=. python3 benches/supply_table_post.py --table $(SUPPLY_OUT)/spec doc/supply_table.rst --run "$$run"

# Datasheet curves, outside CI. The pictures doc/datasheet_*.png are drawn from the runs of a signoff
# output tree and of make load-step, and the script prints the run folders of each.
DATASHEET_SPEC := build/signoff/enkshapedpump/spec
LOAD_STEP_SPEC := build/signoff/load_step/spec
WAKEUP_SPEC := $(DATASHEET_SPEC)
.PHONY: datasheet-plots
datasheet-plots:
	PYTHONPATH=. python3 benches/datasheet_plots.py $(DATASHEET_SPEC) --wakeup $(WAKEUP_SPEC) \
	  --load-step $(LOAD_STEP_SPEC) --out doc

clean:
	rm -rf build
