PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/vouris.toml
CODE ?= 4
CORNER ?= tt
SETUP_STAMP := build/setup.stamp
SIM_RUN = build/sim/spec/function/tt_code_$(CODE).0

.PHONY: all setup check-tools layout sim test sweep-trim crossings headroom offset-budget sizing schedule datasheet-plots thd-curve clean

all: test

# SET-UP
setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build
	@touch $@

check-tools:
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 2; }
	@command -v $(SIGNOFF) >/dev/null || { echo "error: $(SIGNOFF) is not on PATH" >&2; exit 2; }
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "error: the sky130A kit is not under PDK_ROOT ($(PDK_ROOT))" >&2; exit 2; }

# LAYOUT
layout: setup
	$(PYTHON) layout/vouris_gm2.py

# MAIN JOB
# The whole channel at tt on the step pattern, with its input and held values and a plot.
sim: setup check-tools layout
	@case "$(CODE)" in [0-7]) ;; *) echo "error: CODE must be a trim code from 0 to 7, not '$(CODE)'" >&2; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) function --corner tt --at code=$(CODE) --out build/sim
	@grep '^sample:' $(SIM_RUN)/post.log
	$(PYTHON) tools/plot_function.py $(SIM_RUN)/function.dat build/sim_function.png

# TESTS
test: setup check-tools layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/vouris_gm2.toml
	$(SIGNOFF) run $(CONFIG)

# RECORDED SWEEPS
# Trim reading, settling and loop margins at every trim code at one corner; too long for CI.
sweep-trim: setup check-tools
	$(PYTHON) tools/sweep_trim.py $(CORNER) doc/results/sweep_trim_$(CORNER).csv

# Held offset by device group at tt, from threshold shifts of every device, beside the offset
# testbench's own mismatch samples; about an hour on three cores.
offset-budget: setup check-tools
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --out build/offset_budget/samples -j 3
	$(PYTHON) tools/offset_budget.py --out build/offset_budget/runs -j 3 --samples build/offset_budget/samples

# Shortest testbench of each block at the crossing corners; too long for CI.
crossings: setup check-tools layout
	$(PYTHON) tools/crossings.py doc/results/crossings.csv

# Headroom of every signal-path device at slow_cold and at fast_hot_low, from the whole channel.
headroom: setup check-tools layout
	$(PYTHON) tools/headroom.py

# Curves of the datasheet from runs of their own in build/datasheet; about 15 minutes on three cores.
# signoff sim exits 1 when a figure misses its row, which these runs allow; the plot script fails on a
# run that left no figures.
datasheet-plots: setup check-tools layout
	rm -rf build/datasheet
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 3 --out build/datasheet/model || test $$? -eq 1
	$(SIGNOFF) sim $(CONFIG) function --corner tt --out build/datasheet/function || test $$? -eq 1
	$(SIGNOFF) sim tools/sweep_trim.toml trim_code --corner tt --at code=4 --out build/datasheet/trim || test $$? -eq 1
	$(PYTHON) tools/plot_datasheet.py build/datasheet doc/plots

# Transistor THD at 4, 8, 12, 16 and 24 nA at each corner, at the code that the trim procedure picks there,
# for the datasheet's THD curve; about 8 minutes on three cores.
thd-curve: setup check-tools layout
	$(PYTHON) tools/thd_curve.py doc/results/thd_amplitude.csv

# GENERATED FILES
sizing: setup
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/hold_sweep.py
	$(PYTHON) sizing/gate_delay.py

schedule:
	$(PYTHON) benches/trim_schedule.py

clean:
	rm -rf build
