# entwine: SABL standard cells for sky130 (see README.md).
VENV := .venv
PY := $(VENV)/bin/python

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all check clean venv block margins dpa

all: $(VENV)/ok
	$(PY) -m entwine build
	$(PY) -m entwine dpdn
	$(PY) -m entwine views
	$(PY) -m entwine kitxor
	$(PY) -m entwine spread
	$(PY) -m entwine datasheets

# margins of every SABL cell at tt and ss (reports/margins.md): exits non-zero while a cell misses a limit
margins: $(VENV)/ok
	$(PY) -m entwine.checks.margins reports/margins.md

# the test block: OpenROAD place and route beside hd cells, merged-GDS sign-off (reports/block.md)
block: $(VENV)/ok
	$(PY) -m entwine.block

# DPA of the DES S1 fragment, hd cells against SABL cells (reports/dpa.md); needs `make` first.
# 1000 cycles take about 2.5 h on 6 cores; a shorter run: make dpa DPA_ARGS="--cycles 200"
DPA_ARGS ?=
dpa: $(VENV)/ok
	$(PY) -m entwine.dpa $(DPA_ARGS)

check: $(VENV)/ok
	$(PY) -m pytest -q tests

venv: $(VENV)/ok

$(VENV)/ok: requirements.txt
	@if ! python3 -m venv $(VENV); then \
		rm -rf $(VENV); \
		if command -v apt-get >/dev/null 2>&1 && [ "$$(id -u)" = 0 ]; then \
			apt-get install -y python3-venv && python3 -m venv $(VENV); \
		else \
			echo "python3 -m venv failed: install python3-venv" >&2; exit 1; \
		fi; \
	fi
	$(PY) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
