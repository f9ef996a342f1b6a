# inucell build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The venv's interpreter: the first of python3.12, python3.11 and python3.10 that runs and has venv
# (hdl21 7.0.0 installs on Python 3.12 or older only), else python3. A pyenv shim of a version that
# is not selected is on PATH but does not run, so each candidate is run, not only looked up.
ifeq ($(origin PYTHON_BASE),undefined)
PYTHON_BASE := $(shell for p in python3.12 python3.11 python3.10; do \
	$$p -c 'import sys, venv, ensurepip; sys.exit(not (3, 10) <= sys.version_info[:2] <= (3, 12))' >/dev/null 2>&1 \
	&& { echo $$p; exit 0; }; done; echo python3)
endif
VENV ?= .venv
PY = $(VENV)/bin/python
DESIGNS = primitives pulsegen
SOURCES = $(wildcard inucell/*.py inucell/*/*.py)

.PHONY: all venv netlists update-netlists gds test pytest check-layout check-arrays check-comparator signoff clean

all: netlists gds check-layout check-arrays check-comparator signoff

# The venv: klayout, numpy and pytest first (requirements.txt), which every path needs, then hdl21
# and ihp-hdl21 (requirements-hdl21.txt) in a second install, whose failure leaves the first
# working and the committed netlists in use.
$(VENV)/stamp: requirements.txt requirements-hdl21.txt
	@echo "venv interpreter: $(PYTHON_BASE) ($$($(PYTHON_BASE) -c 'import sys; print(sys.executable, sys.version.split()[0])'))"
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt \
		|| echo "hdl21 install failed on $$($(PY) -c 'import sys; print(sys.version.split()[0])'); the committed netlists will be used"
	touch $@

venv: $(VENV)/stamp

build/netlist/PATH: $(VENV)/stamp $(SOURCES)
	rm -rf build/netlist && mkdir -p build/netlist
	if $(PY) -c "import hdl21, ihp_hdl21" 2>/dev/null; then \
		$(PY) -m inucell.netlist --out build/netlist && echo "hdl21 7.0.0 with ihp-hdl21" > $@; \
	else \
		cp netlist/*.spice build/netlist/ && echo "committed netlists (hdl21 could not be installed on $$($(PY) -c 'import sys; print(sys.version.split()[0])'))" > $@; \
	fi
	@echo "netlist path: $$(cat $@)"

netlists: build/netlist/PATH

# copy freshly generated netlists over the committed ones
update-netlists: netlists
	cp build/netlist/*.spice netlist/

# The kit's PCell library writes and deletes its preprocessed modules under $$TMPDIR as it loads, so
# two builds at once (sign-off's fault copies) race on /tmp; each build gets a folder of its own.
gds: $(SOURCES)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r inucell/layout/build.py -rd out=build/gds; \
		status=$$?; rm -rf $$tmp; exit $$status

pytest: venv
	$(PY) -m pytest -q

# project geometry and label check of every cell in inucell.records.CELLS
check-layout: venv gds
	$(PY) -m inucell.checks.layout $$($(PY) -c "from inucell.records import CELLS; print(*CELLS)")

# the integrators' arrays at the three corners: the capacitor-weight model against the intcap bench;
# then the source array's 30 mismatch samples at tt against its target and the open list
check-arrays: venv netlists gds
	signoff sim signoff/pulsegen.toml intcap intsrc -j 2 --corner tt,slow,fast --out build/check-arrays
	$(PY) -m inucell.checks.arrays build/check-arrays
	signoff sim signoff/pulsegen.toml intsrc -j 2 --corner tt --samples 30 --out build/check-arrays-mismatch
	$(PY) -m inucell.checks.mismatch build/check-arrays-mismatch

# the comparator on its extracted cell at the three corners, then its 30 mismatch samples at tt
# against the offset target and the open list
check-comparator: venv netlists gds
	signoff sim signoff/pulsegen.toml comparator -j 2 --corner tt,slow,fast --out build/check-comparator
	signoff sim signoff/pulsegen.toml comparator -j 2 --corner tt --samples 30 --out build/check-comparator-mismatch
	$(PY) -m inucell.checks.mismatch build/check-comparator-mismatch --bench comparator

signoff: netlists gds
	@status=0; for design in $(DESIGNS); do \
		echo "== signoff run signoff/$$design.toml"; \
		signoff run signoff/$$design.toml || status=1; \
	done; exit $$status

test: netlists gds pytest check-layout check-arrays check-comparator signoff

clean:
	rm -rf build
