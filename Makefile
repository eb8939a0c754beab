# Cavetta per-cell flow. `make library` builds every cell of data/cells.yaml (make -j runs
# cells in parallel, rebuilding only what changed); `make test` runs the tests by level.
PYTHON_BOOT ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SRC := $(wildcard cavetta/*.py cavetta/verify/*.py cavetta/views/*.py) $(wildcard data/*.yaml)
TOOLS := magic netgen klayout ngspice openroad sta iverilog

.PHONY: library cells chars views block test check-env report clean optimise optimise-report opt-cells margins-library margins
library: check-env $(VENV)/.stamp
	@mkdir -p build/ci && date +%s > build/ci/library.start
	$(MAKE) chars CELLS="$$($(PY) -m cavetta cells)"
	$(MAKE) report views CELLS="$$($(PY) -m cavetta cells)"
	@echo $$(( $$(date +%s) - $$(cat build/ci/library.start) )) > build/ci/library_wall_s

cells: $(addprefix build/results/,$(addsuffix .json,$(CELLS)))
chars: $(addprefix build/char/,$(addsuffix .json,$(CELLS)))

build/results/%.json: $(SRC) $(VENV)/.stamp
	$(PY) -m cavetta cell --cell $*

build/char/%.json: build/results/%.json
	$(PY) -m cavetta char --cell $*

# margins of each library netlist at its own s, for the datasheets (build/margin/library)
margins-library: $(addprefix build/margin/library/,$(addsuffix .json,$(CELLS)))
build/margin/library/%.json: build/results/%.json
	$(PY) -m cavetta margin library --cell $*

# the full margin sweep over s (every cell rebuilt per s under build/margin/variants),
# then reports/margins.md and the figures under build/margin
margins: library
	$(PY) -m cavetta margin all
	$(PY) -m cavetta margin report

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

# the optimiser (README, Optimiser): search every cell (and the whole lattice of the grid
# cells), write the chosen knobs to data/knobs.yaml and reports/optimise.md; a rerun
# continues from build/opt's cache. Then `make library` rebuilds the optimised cells.
optimise: check-env $(VENV)/.stamp
	$(MAKE) opt-cells CELLS="$$($(PY) -m cavetta cells)"
	$(PY) -m cavetta optimise-verify
	$(PY) -m cavetta optimise-report --apply

opt-cells: $(addprefix build/opt/,$(addsuffix /summary.json,$(CELLS)))

build/opt/%/summary.json: data/optimise.yaml $(VENV)/.stamp
	$(PY) -m cavetta optimise --grid --cell $*

optimise-report: $(VENV)/.stamp
	$(PY) -m cavetta optimise-report

# the cmp4 block through OpenROAD-flow-scripts, signed off (build/orfs, reports/block.md);
# not yet part of `make test`: its detailed route is not clean (see README, Status)
block: library
	$(PY) -m cavetta block
	$(PY) -m unittest tests.test_block -v

test: library
	$(PY) -m tests.run

clean:
	rm -rf build
