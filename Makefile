# gd8 build, views and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/.installed

CELLS := gd8_inv_1 gd8_tap_1 gd8_fill_1 gd8_fill_2
CELLS_STAMP := build/.cells
JOBS ?= $(shell nproc)
GENERATOR := $(filter-out src/gd8/characterize/%,$(shell find src/gd8 -name '*.py' 2>/dev/null)) $(wildcard cells/*.spice)
CHARACTERISER := $(wildcard src/gd8/characterize/*.py)
CHARACTERISED_STAMP := build/.characterised
BLOCK := build/block
BLOCK_STAMP := $(BLOCK)/.routed
BLOCK_SOURCES := $(wildcard block/*.py block/*.mk block/platform/*) $(wildcard lef/*.lef lib/*.lib)

.PHONY: all cells characterise block views picture case tap-corners bench-generator test rows clean kit flow
.DELETE_ON_ERROR:

all: kit $(CELLS_STAMP) $(CHARACTERISED_STAMP) $(BLOCK_STAMP)

cells: kit $(CELLS_STAMP)

characterise: kit $(CHARACTERISED_STAMP)

flow:
	@test -f "$(FLOW_HOME)/Makefile" || { \
		echo "error: OpenROAD-flow-scripts not found at $(FLOW_HOME); set FLOW_HOME to its flow folder" >&2; \
		exit 1; }

kit:
	@test -d "$(KIT)/libs.tech" || { \
		echo "error: IHP SG13G2 kit not found at $(KIT); set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; \
		exit 1; }

# Python environment
# A change to pyproject.toml rebuilds the venv from scratch, so that no
# package dropped from the pins survives in it.
$(VENV_STAMP): pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(VENV_PYTHON) -m pip install --no-cache-dir -e .
	touch $@

# Cells
$(CELLS_STAMP): $(VENV_STAMP) $(GENERATOR) Makefile | kit
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.build --jobs $(JOBS) --out build $(CELLS)
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.access --csv build/reports/pin_access.csv build/lef/gd8_*.lef
	touch $@

# Liberty and Verilog
# The characteriser extracts the cells with signoff, simulates both corners and writes
# build/lib and build/verilog.
$(CHARACTERISED_STAMP): $(CELLS_STAMP) $(CHARACTERISER) signoff/gd8.limits.toml | kit
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.characterize --jobs $(JOBS) $(CELLS)
	touch $@

# Routed block
# The flow runs in build/block/flow from the committed LEF and Liberty and the GDS just
# built. Its one seed is OR_SEED in block/config.mk.
block: kit flow $(BLOCK_STAMP)

$(BLOCK_STAMP): $(CELLS_STAMP) $(BLOCK_SOURCES) | kit flow
	rm -rf $(BLOCK)
	PYTHONPATH=src $(VENV_PYTHON) block/make_platform.py --out $(BLOCK)/platform --flow-home $(FLOW_HOME)
	PYTHONPATH=src $(VENV_PYTHON) block/make_netlist.py --lib lib/gd8_tt_1p20V_25C.lib --out $(BLOCK)/design
	env -u MAKEFLAGS -u MFLAGS $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK)/flow \
		GD8_ROOT=$(CURDIR) GD8_BLOCK=$(CURDIR)/$(BLOCK) NUM_CORES=$(JOBS) > $(BLOCK)/flow.log 2>&1 || { \
		tail -40 $(BLOCK)/flow.log >&2; exit 1; }
	PYTHONPATH=src $(VENV_PYTHON) block/report.py --flow $(BLOCK)/flow
	touch $@

# Committed views
views: $(CELLS_STAMP) $(CHARACTERISED_STAMP)
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	cp build/reports/pin_access.csv reports/

# Layout pictures for the template and pin access documents
picture: $(CELLS_STAMP)
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.picture build/gds/gd8_inv_1.gds doc/gd8_inv_1.png
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.picture --access lef/gd8_inv_1.lef build/gds/gd8_inv_1.gds doc/pin_access_inv_1.png

# Generator cases
# A case that tests/cases/misses lists may fail to build without failing the target, but
# only when the generator ran to its summary, so that a crash is never taken for a miss.
CASES := latch_keeper dff_static dffr_shaped dffr_gate_c mux2_tg
CASE_MISSES := tests/cases/misses

case: $(CELLS_STAMP)
	@mkdir -p build/cases
	@rm -f $(CASES:%=build/cases/gds/%.gds) $(CASES:%=build/cases/lef/%.lef)
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.build --jobs $(JOBS) --out build/cases --cells-dir tests/cases \
		$(CASES) 2>&1 | tee build/cases/build.out
	@passed=; listed=; failed=; finished=; \
	if grep -q '^build: [0-9][0-9]* of [0-9][0-9]* cells' build/cases/build.out; then finished=yes; fi; \
	for case in $(CASES); do \
		reason=$$(awk -v name=$$case '$$1 == name { sub(/^[^ \t]+[ \t]+/, ""); print; exit }' $(CASE_MISSES)); \
		if [ -f build/cases/gds/$$case.gds ] && [ -f build/cases/lef/$$case.lef ]; then \
			if [ -n "$$reason" ]; then echo "case $$case: lays out now, so its row in $(CASE_MISSES) can go"; fi; \
			if signoff run tests/cases/$$case.toml --only drc,lvs,lef,abutment; then \
				passed="$$passed $$case"; \
			else \
				echo "case $$case: signoff failed" >&2; failed="$$failed $$case"; \
			fi; \
		elif [ -n "$$reason" ] && [ -n "$$finished" ]; then \
			echo "case $$case: listed miss, $$reason"; listed="$$listed $$case"; \
		else \
			echo "case $$case: no layout, and $(CASE_MISSES) does not list it or the generator stopped short" >&2; \
			failed="$$failed $$case"; \
		fi; \
	done; \
	echo "cases built and passed:$${passed:- none}"; \
	echo "listed misses:$${listed:- none}"; \
	echo "failures:$${failed:- none}"; \
	[ -z "$$failed" ]

# Generator benchmark
# Builds the library's logic cells, the cases, the fixtures and eight of the kit's own
# cells, each alone on one core, and writes reports/generator.csv. The kit cells are read
# from the kit's SPICE file in place and laid out under build/benchmark only. BENCH_JOBS
# builds run at once, each on its own core.
BENCH_JOBS ?= 1

bench-generator: $(VENV_STAMP) | kit
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.benchmark --jobs $(BENCH_JOBS) --out reports/generator.csv

# Abutment case
# Three small generator cases widen the library until the abutment sample lays taps of
# two rows corner to corner across their VDD rail. It is short enough for the tests to
# run it.
TAP_CORNER_CELLS := inv_2 inv_4 buf_4
TAP_CORNER_STAMP := build/cases/.tap_corners

$(TAP_CORNER_STAMP): $(VENV_STAMP) $(GENERATOR) $(TAP_CORNER_CELLS:%=tests/cases/%.spice) Makefile | kit
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.build --jobs $(JOBS) --out build/cases --cells-dir tests/cases $(TAP_CORNER_CELLS)
	touch $@

tap-corners: $(CELLS_STAMP) $(TAP_CORNER_STAMP)
	signoff run tests/cases/tap_corners.toml --only drc,lvs,lef,abutment

# Tests and sign-off
# Sign-off runs even when pytest, the abutment case or the own rows fail, so that one
# run reports all four. pytest exits 5 when it collects nothing, and we say so
# because the tests folder is never meant to be empty.
test: kit $(VENV_STAMP)
	@status=0; \
	PYTHONPATH=src $(VENV_PYTHON) -m pytest -q tests || { \
		code=$$?; status=1; \
		if [ $$code -eq 5 ]; then echo "error: pytest collected no tests" >&2; fi; }; \
	$(MAKE) --no-print-directory tap-corners || status=1; \
	$(MAKE) --no-print-directory rows || status=1; \
	signoff run signoff/gd8.toml || status=1; \
	exit $$status

# Rows that signoff cannot judge
# signoff refuses a command bench that does not read a cell's netlist, and the access
# and block figures are geometry of the LEF and the routed layout. Until it can judge
# them, these two commands print the figures and fail on a missed row of the limits.
rows: kit $(VENV_STAMP)
	@status=0; \
	PYTHONPATH=src $(VENV_PYTHON) -m gd8.access --bench --limits signoff/gd8.limits.toml lef/gd8_*.lef || status=1; \
	PYTHONPATH=src $(VENV_PYTHON) block/report.py --flow $(BLOCK)/flow --limits signoff/gd8.limits.toml || status=1; \
	exit $$status

clean:
	rm -rf build
