# ==============================================================================
# Makefile : Tabby-Clock tables, benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps check test signoff loop cycles model dvfs_plot plots swap bench crossings

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

check: deps test signoff

test: models
	$(PYTHON) -m pytest -q tests

signoff: models layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Main job and plots
# ------------------------------------------------------------------------------

# Whole transistor loop from a 2 ns step, outside CI
loop: deps models
	$(PYTHON) bench/loop.py --full --corner $(CORNER) --workdir build/loop_full/$(CORNER)
	$(PYTHON) bench/plot_loop.py build/loop_full/$(CORNER) doc/lock_transient.png

# Loop model at one corner, as bench model runs in CI
model: deps models
	$(PYTHON) bench/loop.py --model --corner $(CORNER) --workdir build/model_run/$(CORNER)

# Bench model at one corner, with its ratio walk drawn
dvfs_plot: deps models
	$(SIGNOFF) sim signoff/pll.toml model --corner $(CORNER)
	$(PYTHON) bench/plot_dvfs.py build/signoff/pll.sim.model/spec/model/$(CORNER) doc/dvfs.png \
	  --label "bench model, signoff sim at $(CORNER) on commit $$(git rev-parse --short HEAD)"

# Bench loop in its two runs, with the ten cycles against the model
cycles: deps models
	$(SIGNOFF) sim signoff/pll.toml loop --corner $(CORNER)
	$(PYTHON) bench/plot_loop.py build/signoff/pll.sim.loop/spec/loop/$(CORNER) doc/ten_cycles.png

bench: models
	$(SIGNOFF) sim signoff/pll.toml $(BENCH) --corner $(CORNER)

# Loop closed on behavioural stand-ins, then swapped to transistors a block at a time
SWAP_ORDER := bias loop_filter pfd charge_pump prescaler divider clock_buffer ring_vco
swap:
	@mkdir -p build/swap; left="$(SWAP_ORDER)"; step=0; \
	while :; do \
	  list=$$(echo $$left | tr ' ' ','); \
	  echo "== step $$step, stand-ins: $${list:-none}"; \
	  $(PYTHON) bench/loop.py --full --stand-in "$$list" --corner $(CORNER) \
	    --workdir build/swap/step$$step > build/swap/step$$step.log 2>&1; \
	  echo "exit $$?"; grep -E '^(lock_us|static_phase_error_ps|power_mw|initial_error_ps) ' build/swap/step$$step.log; \
	  [ -z "$$left" ] && break; left=$$(echo $$left | cut -s -d' ' -f2-); step=$$((step+1)); \
	done

# Each block's shortest bench at the corner crossings, outside CI
crossings: deps models layout
	$(PYTHON) bench/crossings.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: layout layout_plot
layout:
	$(PYTHON) layout/charge_pump.py --out build/gds/charge_pump.gds

layout_plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/charge_pump.gds doc/charge_pump_layout.png

# pll_ctrl through the OpenROAD flow, then OpenSTA at slow and fast
.PHONY: flow
flow:
	$(PYTHON) bench/flow.py

include sweep/tables.mk
include rtl/rtl.mk
include model/model.mk
