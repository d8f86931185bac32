# flintmux: `make` builds every cell and view; `make check` runs the whole verification.
SHELL   := /bin/bash
VENV    ?= .venv
PY      := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# the kit's ngspice .spiceinit loads its OSDI models from $PDK_ROOT/$PDK
export PDK := ihp-sg13g2
# ngspice's OpenMP threads busy-wait; one per process (we run processes in parallel)
export OMP_NUM_THREADS := 1
TOOLS   := ngspice magic netgen iverilog verilator openroad sta klayout
PYBASE  ?= python3.11

.PHONY: all setup tools check test build views views-liberty drc lvs sim block transmitter char mc release unmet clean

all: build

$(VENV)/.installed: requirements.txt
	@command -v $(PYBASE) >/dev/null || { echo "setup: $(PYBASE) not found; install Python 3.11 or run make PYBASE=/path/to/python3.11"; exit 2; }
	@test -d $(VENV) || $(PYBASE) -m venv $(VENV)
	@$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@
	@echo "[setup] Python packages installed into $(VENV) (pinned in requirements.txt)"

tools:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "setup: IHP SG13G2 kit not found at $(PDK_ROOT)/ihp-sg13g2; set PDK_ROOT"; exit 2; }
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "setup: '$$t' not found on PATH; install it (see README: tools)"; exit 2; }; done
	@echo "[setup] kit and tools present: $(TOOLS)"

setup: $(VENV)/.installed tools

# build writes only build/: GDS, and the views regenerated from it (build/views/cells/<name>/)
build: setup
	@$(PY) -m flintmux build
	@$(PY) -m flintmux.views.lef
	@$(PY) -m flintmux.views.datasheet --pictures
	@$(PY) -m flintmux.views.datasheet
	@$(PY) -m flintmux.views.slicesheet

# the deliberate update of the committed views (review the diff, then commit):
# LEF from the layout and datasheets from the committed Liberty/LEF into cells/<name>/
views: build
	@$(PY) -m flintmux.views.lef --commit
	@$(PY) -m flintmux.views.datasheet --commit
	@$(PY) -m flintmux.views.slicesheet --commit

# the committed Liberty (cells/*/*.lib, lib/*.lib): characterize and write them (tens of minutes)
views-liberty: setup
	@$(PY) -m flintmux.char --commit

drc lvs sim: setup
	@$(PY) -m flintmux $@

# the tx4 block (issue 7) through ORFS, kit DRC/LVS, OpenSTA, gate-level sim: build/block/tx4/
block: setup
	@$(PY) -m flintmux.block

# the 4:1 transmitter top (issue 20) on the routed tx4 block: assembly, kit DRC, kit LVS into
# build/transmitter/ (run `make block` first); its eye: python -m bench.tx_eye (reports/tx4_transmitter.md)
transmitter: setup
	@$(PY) -m flintmux.block.transmitter

# Liberty from our own ngspice runs into build/views/ (cells/<name>/<name>_<corner>.lib, lib/flintmux_<corner>.lib)
char: setup
	@$(PY) -m flintmux.char

# Monte Carlo of the delay chains' and muxes' arcs (issue 16, phase 2) into reports/mc.toml and
# reports/mc.md (one ngspice process per cell and corner; 78 min on one core). Any cell of the
# cell list: make mc MC_CELLS="flintmux_sermux_1 flintmux_sermux_2" (merges into the reports);
# MC_JOBS=N runs N cell x corner jobs in parallel
MC_CELLS ?= flintmux_dly2_1 flintmux_dly4_1 flintmux_dly8_1 flintmux_mux2tg_1 flintmux_mux2tg_2 \
            flintmux_mux2tg_4 flintmux_mux2ti_1 flintmux_mux2ti_2 flintmux_mux2ti_4 \
            flintmux_sermux_1 flintmux_sermux_2
MC_ARGS  ?= --samples 300 --slow-samples 200 --seed 16
MC_JOBS  ?= 1
mc: setup
	@$(PY) -m flintmux.char.mc --commit --jobs $(MC_JOBS) $(MC_ARGS) $(MC_CELLS)

# a versioned bundle (LEF, Liberty, Verilog, CDL, GDS, datasheets) in build/release/; refused
# with one line while reports/unmet.toml lists a figure not met
release: setup
	@$(PY) -m flintmux.verify.unmet --gate
	@$(PY) -m flintmux build >/dev/null
	@$(PY) -m flintmux.views.release

# the unmet list (reports/unmet.toml) and every goal check measured now
unmet: setup
	@$(PY) -m flintmux.verify.unmet --measure

check: setup
	@$(PY) -m pytest -p no:cacheprovider --durations=10 tests

test: check

clean:
	rm -rf build
