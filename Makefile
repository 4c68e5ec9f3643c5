# Two entry points: `make` builds the main job, `make test` runs the tests.
PY      ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
TEDAC   := $(BIN)/tedac
CELLS   := capunit_mim_m3 ls_1v8_3v3 csp bias deadtime tot_fsm trim_sr comparator thrdac shaper buffer biasgen delay accouple
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all leaves tile test test-full clean

all: leaves

$(BIN)/activate: pyproject.toml
	test -x $(BIN)/python || $(PY) -m venv $(VENV) || python3 -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $(BIN)/activate

leaves: $(BIN)/activate
	$(TEDAC) leaf $(addprefix --cell ,$(CELLS)) -o build/leaf

# the four-channel tile core (leaves built inside, benches off; the flat RC extraction of the whole tile
# ran > 40 min without finishing, so it is left to `tedac tile` without --no-pex)
tile: $(BIN)/activate
	$(TEDAC) tile -o build/tile --no-pex

# CI form: unit tests, the short form of every bench, DRC, LVS and the planted faults
# tests run their own tools two jobs wide: one pytest worker per two cores, whole files per worker
WORKERS := $(shell n=$$(nproc 2>/dev/null || echo 2); echo $$(( n > 3 ? n / 2 : 2 )))
# the ledger of unmet figures (specs/unmet.yaml) is printed at the end whatever the tests gave, so every CI
# log shows it; the exit code stays the tests'
test: $(BIN)/activate
	$(BIN)/pytest -q -m "not slow" -n $(WORKERS) --dist loadfile --durations=30; rc=$$?; $(TEDAC) spec --unmet; exit $$rc

# sign-off form: every corner of every bench (also run by `make`)
test-full: $(BIN)/activate
	$(BIN)/pytest -q; rc=$$?; $(TEDAC) spec --unmet; exit $$rc

clean:
	rm -rf build
