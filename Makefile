SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_SCRIPTS := $(wildcard layout/tumra_*.py)

.PHONY: all sim test check signoff pending crossings plateau-grid plateau-crossings plateau-doubled cap-sweep venv clean layout rules pictures plots

all: check

# model and test dependencies
$(VENV)/requirements.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(PYTHON): $(VENV)/requirements.stamp

# The rule tests draw their layouts with the same KLayout release as $(PYTHON_EXE).
$(VENV)/klayout.stamp: $(PYTHON)
	version=$$($(PYTHON_EXE) -c 'import klayout.db; print(klayout.db.__version__)') && \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "klayout==$$version"
	touch $@

venv: $(PYTHON) $(VENV)/klayout.stamp

# function bench at the typical corner
sim:
	$(SIGNOFF) sim signoff/tumra.toml function --corner typical

# measurement code
test: $(PYTHON) $(VENV)/klayout.stamp
	$(PYTHON) -m pytest -q tests

# drawn cells, rebuilt every time because faults patch their scripts in a copy
layout: $(LAYOUT_SCRIPTS)
	@mkdir -p build/layout
	@for script in $(LAYOUT_SCRIPTS); do \
	  cell=$$(basename $$script .py); \
	  PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) $$script build/layout/$$cell.gds || exit 1; \
	done

# LU.b and wide-metal spacing on every drawn cell
rules: layout
	@set -- build/layout/*.gds; \
	if [ ! -e "$$1" ]; then echo "rules: no layout in build/layout"; exit 1; fi; \
	$(PYTHON_EXE) layout/rules.py "$$@"

pictures: layout
	@for script in $(LAYOUT_SCRIPTS); do \
	  cell=$$(basename $$script .py); \
	  $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# datasheet plots in doc/ from typical runs, one simulation at a time
plots: layout $(PYTHON)
	$(SIGNOFF) sim signoff/tumra.toml model --corner typical -j 1
	$(SIGNOFF) sim signoff/tumra.toml stability --corner typical -j 1
	$(SIGNOFF) sim signoff/tumra.toml startup --corner typical -j 1
	$(SIGNOFF) sim datasheet/tumra.toml model_families --corner typical -j 1
	$(PYTHON) doc/plots.py build/signoff doc

# every configuration, whole; the last lines name each configuration's exit status and failed items
signoff: layout $(PYTHON)
	@status=0; : > build/signoff_status.txt; : > build/signoff_failures.txt; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; code=$$?; \
	  verdict=$$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["verdict"])' \
	    build/signoff/$$(basename $$config .toml)/report.json 2>/dev/null || echo "no report"); \
	  echo "$$config: exit $$code, verdict $$verdict" >> build/signoff_status.txt; \
	  [ $$code -eq 0 ] || { status=1; python3 tools/failed_items.py \
	    build/signoff/$$(basename $$config .toml)/report.json >> build/signoff_failures.txt; }; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test rules
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "== signoff exit status"; cat build/signoff_status.txt; \
	if [ -s build/signoff_failures.txt ]; then echo "== failed items"; cat build/signoff_failures.txt; fi; exit $$status

# block benches at crossings of the ranges, outside CI; the log is committed
CROSSINGS := leakage:ff_hot_wcs function:ff_hot_wcs stability:ss_cold_1v5 lowline:ss_cold_1v5 \
	bias_startup:ss_cold_1v5 bias_startup:ff_hot_1v6 refbuf_loop:ss_cold_1v5 refbuf_loop:ff_hot_1v6 \
	function:ss_cold_bcs startup:fast_cold startup:slow_cold startup:ss_cold_bcs \
	loadstep:slow_cold loadstep:ff_hot_1v6 linestep:slow_cold linestep:ff_hot_1v6 \
	reservoir_switch:ss_cold_1v5 ea_step:ss_cold_1v5 ea_step:ss_cold_bcs bias_startup:ff_cold_wcs \
	cap_loop:ss_cold_1v5 cap_loop:ff_hot_1v6
CROSSINGS_JOBS := 2
crossings: layout $(PYTHON)
	@mkdir -p runs
	@describe=$$(git describe --always --dirty); \
	{ echo "# Written by make crossings on $$describe: signoff sim on crossings/tumra.toml, one bench at one corner."; \
	  for item in $(CROSSINGS); do \
	    bench=$${item%%:*}; corner=$${item##*:}; \
	    echo "## $$bench at $$corner"; \
	    $(SIGNOFF) sim crossings/tumra.toml $$bench --corner $$corner -j $(CROSSINGS_JOBS) > build/crossing.log 2>&1; \
	    echo "exit status $$? (1 where a row is missed)"; \
	    grep -v '^Not a sign-off' build/crossing.log; \
	  done; } > runs/crossings.txt; \
	cat runs/crossings.txt; \
	if grep -qE 'not measured|exited with|ERROR' runs/crossings.txt; then echo "a crossing run gave no figure"; exit 1; fi

# load plateaus over every level, edge and load, outside CI; the log is committed
PLATEAU_CORNERS := typical slow_cold slow_hot fast_cold fast_hot
PLATEAU_FULL := 1m,3m,6m,10m,14m,20m,30m
PLATEAU_ECO := 0.3m,1m,3m
PLATEAU_JOBS := 2
plateau-grid: layout
	@mkdir -p runs
	@describe=$$(git describe --always --dirty); \
	{ echo "# Written by make plateau-grid on $$describe: signoff sim of bench plateau on signoff/tumra.toml at $(PLATEAU_CORNERS), full mode to $(PLATEAU_FULL) A, eco to $(PLATEAU_ECO) A, fast = 0 (1 us edges) and 1 (30 mA/us), 10, 47 and 100 pF."; \
	  for corner in $(PLATEAU_CORNERS); do \
	    for mode in 0:$(PLATEAU_FULL) 1:$(PLATEAU_ECO); do \
	      eco=$${mode%%:*}; levels=$${mode#*:}; \
	      echo "## plateau at $$corner, eco = $$eco"; \
	      $(SIGNOFF) sim signoff/tumra.toml plateau --corner $$corner -j $(PLATEAU_JOBS) --out build/signoff/plateau_grid \
	        --at eco=$$eco --at fast=0,1 --at level=$$levels --at cload=10p,47p,100p > build/plateau_grid.log 2>&1; \
	      echo "exit status $$? (1 where a row is missed)"; \
	      grep -vE '^(Not a sign-off|row plateau_(ripple|mean)_(fast|eco),)' build/plateau_grid.log; \
	      cases=$$(( ($$(echo $$levels | tr -cd , | wc -c) + 1) * 6 )); \
	      measured=$$(grep -E '^plateau .* ripple_mv=[-+.0-9]' build/plateau_grid.log | grep -cE ' mean_mv=[-+.0-9]'); \
	      [ $$measured -eq $$cases ] || echo "NO FIGURE: $$((cases - measured)) of $$cases cases at $$corner, eco = $$eco"; \
	    done; \
	  done; } > runs/plateau_grid.txt; \
	cat runs/plateau_grid.txt; \
	if grep -q '^NO FIGURE' runs/plateau_grid.txt; then echo "a plateau case gave no figure"; exit 1; fi

# full-mode plateaus of the CI rows at the two cold crossings, outside CI; the log is committed
PLATEAU_CROSSINGS := ss_cold_bcs ss_cold_1v5
plateau-crossings: layout
	@mkdir -p runs
	@describe=$$(git describe --always --dirty); \
	{ echo "# Written by make plateau-crossings on $$describe: signoff sim of bench plateau on crossings/tumra.toml at $(PLATEAU_CROSSINGS), full mode, the levels, edges and loads of the plateau rows."; \
	  for corner in $(PLATEAU_CROSSINGS); do \
	    echo "## plateau at $$corner"; \
	    $(SIGNOFF) sim crossings/tumra.toml plateau --corner $$corner -j $(PLATEAU_JOBS) --out build/signoff/plateau_crossings \
	      --at eco=0 > build/plateau_crossings.log 2>&1; \
	    echo "exit status $$? (1 where a row is missed)"; \
	    grep -vE '^(Not a sign-off|row plateau_(ripple|mean)_(fast|eco),)' build/plateau_crossings.log; \
	    grep -qE '^plateau .* ripple_mv=[-+.0-9]' build/plateau_crossings.log || echo "NO FIGURE: no case at $$corner"; \
	    if grep -qE 'not measured|exited with|ERROR' build/plateau_crossings.log; then echo "NO FIGURE: a case at $$corner gave none"; fi; \
	  done; } > runs/plateau_crossings.txt; \
	cat runs/plateau_crossings.txt; \
	if grep -q '^NO FIGURE' runs/plateau_crossings.txt; then echo "a plateau case gave no figure"; exit 1; fi

# slow_cold plateaus with the core's extracted capacitors doubled, outside CI; the log is committed
plateau-doubled: layout
	python3 tools/doubled_caps.py --out runs/plateau_doubled.txt

# output-current cap swept on the extracted amplifier at the cold and hot corners, outside CI; the log is committed
cap-sweep: layout
	python3 tools/cap_sweep.py --out runs/cap_sweep.txt

clean:
	rm -rf build
