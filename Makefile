SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

CONFIGS := primitives integrator
TEST_CELLS = $(shell $(PYTHON) layout/primitives.py --list)

.PHONY: all views gds netlists sizing signoff test pytest clean check-rings wiring $(addprefix signoff-,$(CONFIGS))

all: views signoff

views: gds netlists

gds:
	$(PYTHON) layout/primitives.py --out build/gds
	$(PYTHON) layout/ota.py --out build/gds/ota.gds

# the plan's ring rule on the OTA's layout; it prints each finding and fails on any
check-rings:
	$(PYTHON) -m jointcells.checks.guard_rings build/gds/ota.gds

# the layout's wiring and dummy targets on the netlist that signoff extracts; a miss is printed, not failed
wiring:
	signoff extract signoff/integrator.toml ota
	$(PYTHON) -m jointcells.checks.wiring build/extracted/ota.spice

# cells/ota.spice and cells/integrator.spice are committed; this only rewrites them from sizing/
netlists:
	$(PYTHON) cells/netlist.py

# the sizing study; run by hand, it rewrites sizing/ota.json only with WRITE=--write
TRIALS ?= 60
SEED ?= 1
sizing:
	$(PYTHON) sizing/ota.py --trials $(TRIALS) --seed $(SEED) $(WRITE)

# a run passes here only when its last line is SIGNOFF PASS or SIGNOFF OPEN
signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	mkdir -p build/verdicts
	signoff run signoff/$*.toml | tee build/verdicts/$*.txt
	tail -n 1 build/verdicts/$*.txt | grep -qE '^SIGNOFF (PASS|OPEN)\b'

pytest:
	$(PYTHON) -m pytest -q

test: pytest
	$(MAKE) all

clean:
	rm -rf build .pytest_cache
