SHAPER_DEFAULT_GOAL := $(.DEFAULT_GOAL)
SHAPER_BUILD := build/shaper
SHAPER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SHAPER_LIB := $(SHAPER_CELLS)/lib/sg13g2_stdcell
SHAPER_RTL := rtl/shaper.sv

.PHONY: shaper shaper-check shaper-cosim shaper-synth shaper-power shaper-power-routed

shaper: shaper-cosim shaper-synth $(SHAPER_BUILD)/shaper_cells.spice shaper-power shaper-power-routed

shaper-cosim: $(SHAPER_BUILD)/shaper_cosim.so
shaper-synth: $(SHAPER_BUILD)/shaper_synth.v $(SHAPER_BUILD)/shaper_synth.json
shaper-power: $(SHAPER_BUILD)/shaper_power.txt
shaper-power-routed: $(SHAPER_BUILD)/shaper_power_routed.txt

# D_COSIM MODEL
# vlnggen names its library after a .v source only, so these .sv sources leave a file called .so.
# It also exits with status 0 when Verilator fails, hence the explicit checks.
$(SHAPER_BUILD)/shaper_cosim.so: rtl/shaper_cosim.sv $(SHAPER_RTL)
	rm -rf $(SHAPER_BUILD)/cosim $@
	mkdir -p $(SHAPER_BUILD)/cosim
	cd $(SHAPER_BUILD)/cosim && ngspice -- vlnggen --top-module shaper_cosim \
	  $(abspath rtl/shaper_cosim.sv) $(abspath $(SHAPER_RTL)) > vlnggen.log 2>&1
	! grep -q '%Error' $(SHAPER_BUILD)/cosim/vlnggen.log
	test -s $(SHAPER_BUILD)/cosim/.so
	mv $(SHAPER_BUILD)/cosim/.so $@

# SYNTHESIS
$(SHAPER_BUILD)/shaper_synth.v: rtl/synth.tcl $(SHAPER_RTL)
	mkdir -p $(SHAPER_BUILD)
	rm -f $@ $(SHAPER_BUILD)/shaper_synth.json
	TMPDIR=/tmp yosys -q -l $(SHAPER_BUILD)/synth.log -c rtl/synth.tcl

$(SHAPER_BUILD)/shaper_synth.json: $(SHAPER_BUILD)/shaper_synth.v
	test -s $@

# TRANSISTOR NETLIST AND LIBERTY LEAKAGE
$(SHAPER_BUILD)/shaper_cells.spice: rtl/cells_netlist.py $(SHAPER_BUILD)/shaper_synth.json
	python3 rtl/cells_netlist.py $(SHAPER_BUILD)/shaper_synth.json $(SHAPER_CELLS)/spice/sg13g2_stdcell.spice -o $@ \
	  --liberty $(SHAPER_LIB)_typ_1p20V_25C.lib --voltage 1.2 \
	  --liberty $(SHAPER_LIB)_slow_1p08V_125C.lib --voltage 1.08 \
	  --liberty $(SHAPER_LIB)_fast_1p32V_m40C.lib --voltage 1.32 \
	  --leakage $(SHAPER_BUILD)/shaper_leakage.txt

# GATE-LEVEL ACTIVITY
# Icarus cannot read the kit's specify blocks, so the cell models are used without them.
$(SHAPER_BUILD)/sg13g2_functional.v: $(SHAPER_CELLS)/verilog/sg13g2_stdcell.v
	mkdir -p $(SHAPER_BUILD)
	sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' $< > $@

# The netlist must give the same PCLK edges as the RTL, or its activity is not the design's.
$(SHAPER_BUILD)/shaper_activity.vcd: rtl/tests/shaper_activity_tb.sv $(SHAPER_RTL) $(SHAPER_BUILD)/shaper_synth.v $(SHAPER_BUILD)/sg13g2_functional.v
	rm -f $@
	iverilog -g2012 -o $(SHAPER_BUILD)/activity_rtl.vvp $(SHAPER_RTL) rtl/tests/shaper_activity_tb.sv
	vvp -n $(SHAPER_BUILD)/activity_rtl.vvp +vcd=$(SHAPER_BUILD)/activity_rtl.vcd > $(SHAPER_BUILD)/activity_rtl.log
	iverilog -g2012 -o $(SHAPER_BUILD)/activity_gate.vvp $(SHAPER_CELLS)/verilog/sg13g2_udp.v \
	  $(SHAPER_BUILD)/sg13g2_functional.v $(SHAPER_BUILD)/shaper_synth.v rtl/tests/shaper_activity_tb.sv
	vvp -n $(SHAPER_BUILD)/activity_gate.vvp +vcd=$@.tmp > $(SHAPER_BUILD)/activity_gate.log
	grep -q '^pclk_rises = 513$$' $(SHAPER_BUILD)/activity_gate.log
	grep '^signature' $(SHAPER_BUILD)/activity_rtl.log > $(SHAPER_BUILD)/activity_rtl.signature
	grep '^signature' $(SHAPER_BUILD)/activity_gate.log | cmp - $(SHAPER_BUILD)/activity_rtl.signature
	mv $@.tmp $@

# POWER
$(SHAPER_BUILD)/shaper_power.txt: rtl/power.tcl $(SHAPER_BUILD)/shaper_synth.v $(SHAPER_BUILD)/shaper_activity.vcd
	rm -f $@
	sta -no_splash -exit rtl/power.tcl > $(SHAPER_BUILD)/power.log 2>&1 || { cat $(SHAPER_BUILD)/power.log; exit 1; }
	grep -Eq '^shaper_iop_ua = [0-9]+\.[0-9]+$$' $@ || { cat $(SHAPER_BUILD)/power.log; exit 1; }
	cat $@

# SELF-CHECK
# The testbench runs here under Icarus as well. The bench script runs it under Verilator, which also
# builds the d_cosim model, and the reset test on the RTL and on the netlist.
shaper-check: $(SHAPER_BUILD)/shaper_synth.v $(SHAPER_BUILD)/sg13g2_functional.v
	mkdir -p $(SHAPER_BUILD)/check
	iverilog -g2012 -o $(SHAPER_BUILD)/check/shaper_tb.vvp $(SHAPER_RTL) rtl/tests/shaper_tb.sv
	vvp -n $(SHAPER_BUILD)/check/shaper_tb.vvp | tee $(SHAPER_BUILD)/check/icarus.log
	grep -q '^failures = 0$$' $(SHAPER_BUILD)/check/icarus.log
	PYTHONPATH=. python3 benches/shaper_bench.py --out $(SHAPER_BUILD)/check/bench > $(SHAPER_BUILD)/check/bench.log 2>&1; \
	  status=$$?; cat $(SHAPER_BUILD)/check/bench.log; exit $$status
	grep -q '^failures = 0$$' $(SHAPER_BUILD)/check/bench.log
	grep -q '^reset_unknowns = 0$$' $(SHAPER_BUILD)/check/bench.log
	python3 -m pytest -q rtl/tests/test_cells_netlist.py tests/test_shaper_bench.py

# PLACED AND ROUTED BLOCK
# The stock OpenROAD flow, kept in build/flow between runs; the bench shaper_flow runs its own.
SHAPER_FLOW := build/flow
SHAPER_FINAL := $(SHAPER_FLOW)/results/ihp-sg13g2/shaper/base

.PHONY: shaper-flow shaper-picture

shaper-flow:
	flow/flow.sh $(SHAPER_FLOW)

# The supply rows take the shaper's operating current from the routed block (its SPEF and the same
# activity as the unrouted figure), which routing raises by about a sixth.
$(SHAPER_BUILD)/shaper_power_routed.txt: $(SHAPER_RTL) $(wildcard flow/*) benches/shaper_flow.py $(SHAPER_BUILD)/shaper_activity.vcd
	rm -f $@
	PYTHONPATH=. python3 benches/shaper_flow.py --build $(SHAPER_FLOW) $@

# The picture doc/layout_shaper.png is written by this target
shaper-picture: shaper-flow
	$(KLAYOUT_PYTHON) layout/png.py $(SHAPER_FINAL)/6_final.gds doc/layout_shaper.png

# A fragment included first must not take the default goal
.DEFAULT_GOAL := $(SHAPER_DEFAULT_GOAL)
