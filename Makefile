# entwine: SABL standard cells for sky130 (see README.md).
VENV := .venv
PY := $(VENV)/bin/python

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

.PHONY: all check clean venv block margins timing dpa release targets

all: $(VENV)/ok
	$(PY) -m entwine build
	$(PY) -m entwine dpdn
	$(PY) -m entwine views
	$(PY) -m entwine kitxor
	$(PY) -m entwine spread
	$(PY) -m entwine datasheets

# margins of every SABL cell at tt and ss, and late arrival at tt, ss and ff (reports/margins.md):
# exits non-zero while a cell misses a margin limit (late arrival is judged by the not-met list)
margins: $(VENV)/ok
	$(PY) -m entwine margins

# the evaluation window proven: a domino chain over a sweep of clock periods at tt and ss, ngspice
# against OpenSTA with lib/ (reports/timing.md); exits non-zero while a verdict disagrees. After `make`.
timing: $(VENV)/ok
	$(PY) -m entwine timing

# the test block: OpenROAD place and route beside hd cells, merged-GDS sign-off (reports/block.md)
block: $(VENV)/ok
	$(PY) -m entwine.block

# DPA of the DES S1 fragment, hd cells against SABL cells (reports/dpa.md); needs `make` first.
# 1000 cycles take about 2.5 h on 6 cores; a shorter run: make dpa DPA_ARGS="--cycles 200"
DPA_ARGS ?=
dpa: $(VENV)/ok
	$(PY) -m entwine.dpa $(DPA_ARGS)

# every test, then the not-met list (entwine/targets.py); the exit code is the tests' alone. When a
# test fails, pytest's short summary (a line per failed test, with its reason: a cell's build error
# too) is printed again last, so the end of the output says why (whole output: build/logs/pytest.out).
# --durations: the 25 slowest tests' times, where CI's time goes.
check: $(VENV)/ok
	@mkdir -p build/logs; \
	{ $(PY) -m pytest -q --durations=25 tests; echo $$? > build/logs/pytest.rc; } 2>&1 | tee build/logs/pytest.out; \
	rc=$$(cat build/logs/pytest.rc); \
	echo; $(PY) -m entwine.targets || echo "entwine: the not-met list could not be computed" >&2; \
	if [ "$$rc" != 0 ]; then \
		echo; echo "Tests failed (exit $$rc); pytest's short summary:"; \
		sed -n '/short test summary info/,$$p' build/logs/pytest.out; \
	fi; \
	exit $$rc

# the not-met list alone
targets: $(VENV)/ok
	$(PY) -m entwine.targets

# pack lib/ docs/ reports/ (build/release/), then tag v$(VERSION); refused while the not-met list holds a row
VERSION ?=
release: $(VENV)/ok
	$(PY) -m entwine.release "$(VERSION)"

venv: $(VENV)/ok

$(VENV)/ok: requirements.txt
	@if ! python3 -m venv $(VENV); then \
		rm -rf $(VENV); \
		if command -v apt-get >/dev/null 2>&1 && [ "$$(id -u)" = 0 ]; then \
			apt-get update || true; \
			apt-get install -y python3-venv && python3 -m venv $(VENV) \
				|| { echo "entwine: error: python3 -m venv failed, even after apt-get install python3-venv" >&2; exit 1; }; \
		else \
			echo "entwine: error: python3 -m venv failed: install python3-venv (as root: apt-get install python3-venv)" >&2; exit 1; \
		fi; \
	fi
	$(PY) -m pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
