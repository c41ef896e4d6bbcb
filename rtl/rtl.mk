# ==============================================================================
# rtl.mk : pll_ctrl testbench, lint, synthesis check and leg table
# ==============================================================================

RTL_SOURCES := rtl/sync2.sv rtl/fb_counter.sv rtl/lock_detect.sv rtl/span.sv rtl/leg_table.sv \
               rtl/pll_ctrl.sv

.PHONY: logic logic_lint logic_synth leg_table

logic:
	python3 bench/logic.py

logic_lint:
	verilator --lint-only -Wall -Irtl --top-module pll_ctrl $(RTL_SOURCES)

# Fails on any latch left after synthesis
logic_synth:
	yosys -q -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

# Reads the oscillator bench's latest output at tt, run that bench first
leg_table:
	python3 -m sweep.leg_table
