# Cavetta per-cell flow. `make library` builds every cell of data/cells.yaml (make -j runs
# cells in parallel, rebuilding only what changed); `make test` runs the tests by level.
PYTHON_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# what a cell's build depends on (the margin sweep and the optimiser are not part of it)
SRC := $(filter-out cavetta/block.py cavetta/budget.py cavetta/layout/digest.py cavetta/compare.py cavetta/margin.py cavetta/optimise.py cavetta/optimise_report.py cavetta/parasitics.py cavetta/unmet.py cavetta/views/release.py cavetta/views/libread.py data/optimise.yaml data/targets.yaml data/reference_layout.yaml,\
	$(wildcard cavetta/*.py cavetta/layout/*.py cavetta/verify/*.py cavetta/views/*.py data/*.yaml))
TOOLS := magic netgen klayout ngspice openroad sta iverilog setarch

.PHONY: library cells chars views block test check-env report clean optimise optimise-report opt-cells margins margin-cells
library: check-env $(VENV)/.stamp
	@mkdir -p build/ci && date +%s > build/ci/library.start
	$(MAKE) chars CELLS="$$($(PY) -m cavetta cells)"
	$(MAKE) report views CELLS="$$($(PY) -m cavetta cells)"
	$(PY) -m cavetta compare
	@echo $$(( $$(date +%s) - $$(cat build/ci/library.start) )) > build/ci/library_wall_s

cells: $(addprefix build/results/,$(addsuffix .json,$(CELLS)))
chars: $(addprefix build/char/,$(addsuffix .json,$(CELLS)))

build/results/%.json: $(SRC) $(VENV)/.stamp
	$(PY) -m cavetta cell --cell $*

build/char/%.json: build/results/%.json
	$(PY) -m cavetta char --cell $*

# the margin sweep over s (R9-R12), not part of `make library` or `make test` (which runs a
# reduced one): one job per cell (make -j), rerun only for cells whose build or the margin
# code changed; variants at other s under build/margin/variants. Then reports/margins.md,
# reports/margins.json (read by the datasheets), the figures under build/margin, and lib/.
margins: library
	$(MAKE) margin-cells CELLS="$$($(PY) -m cavetta cells)"
	$(PY) -m cavetta margin report
	$(MAKE) views CELLS="$$($(PY) -m cavetta cells)"

MARGIN_WORKERS ?= 1
margin-cells: $(addprefix build/margin/,$(addsuffix .json,$(CELLS)))
build/margin/%.json: build/results/%.json cavetta/margin.py cavetta/noise.py
	$(PY) -m cavetta margin all --workers $(MARGIN_WORKERS) --cell $*

# lib/: merged LEF, Liberty (tt, ss), Verilog, CDL, datasheets
views:
	$(PY) -m cavetta views $(addprefix --cell ,$(CELLS))

report:
	$(PY) -m cavetta report $(addprefix --cell ,$(CELLS))

$(VENV)/.stamp: requirements.txt
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

check-env:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "error: '$$t' not found on PATH (see README)"; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT is not set or has no sky130A"; exit 1; }
	@test -d "$$FLOW_HOME/platforms/sky130hs" || { echo "error: FLOW_HOME is not set or has no platforms/sky130hs"; exit 1; }

# the optimiser (README, Optimiser): size, build and re-size every cell from the library's
# build (and measure the whole lattice of the grid cells), write the chosen knobs to
# data/knobs.yaml and reports/optimise.md; then `make library` rebuilds the cells from them.
# OPT_WORKERS benches per cell, so `make -jN optimise` runs N x OPT_WORKERS ngspice at once.
OPT_WORKERS ?= 2
optimise: library
	$(MAKE) opt-cells CELLS="$$($(PY) -m cavetta cells)"
	$(PY) -m cavetta optimise-report --apply

opt-cells: $(addprefix build/opt/,$(addsuffix /summary.json,$(CELLS)))

build/opt/%/summary.json: data/optimise.yaml build/results/%.json
	$(PY) -m cavetta optimise --grid --workers $(OPT_WORKERS) --cell $*

optimise-report: $(VENV)/.stamp
	$(PY) -m cavetta optimise-report

# the cmp4 block through OpenROAD-flow-scripts, signed off (build/orfs, reports/block.md)
block: library
	$(PY) -m cavetta block

test: library block
	$(PY) -m tests.run

# R24: refuses (non-zero, printing the list) while the unmet list holds a row
UNMET ?= reports/unmet.md
.PHONY: release
release: $(VENV)/.stamp
	$(PY) -m cavetta release --unmet $(UNMET)

clean:
	rm -rf build
