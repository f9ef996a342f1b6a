# inucell build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PYTHON_BASE ?= python3
VENV = .venv
PY = $(VENV)/bin/python
DESIGNS = primitives pulsegen
SOURCES = $(wildcard inucell/*.py inucell/*/*.py)

.PHONY: all venv netlists update-netlists gds test pytest check-layout check-arrays signoff clean

all: netlists gds check-layout check-arrays signoff

# venv with hdl21; a failed install leaves the committed netlists in use
$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt || echo "hdl21 install failed; the committed netlists will be used"
	touch $@

venv: $(VENV)/stamp

build/netlist/PATH: $(VENV)/stamp $(SOURCES)
	rm -rf build/netlist && mkdir -p build/netlist
	if $(PY) -c "import hdl21, ihp_hdl21" 2>/dev/null; then \
		$(PY) -m inucell.netlist --out build/netlist && echo "hdl21 7.0.0 with ihp-hdl21" > $@; \
	else \
		cp netlist/*.spice build/netlist/ && echo "committed netlists (hdl21 could not be installed)" > $@; \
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

# the integrators' arrays at the three corners: the capacitor-weight model against the intcap bench
check-arrays: venv netlists gds
	signoff sim signoff/pulsegen.toml intcap intsrc -j 2 --corner tt,slow,fast --out build/check-arrays
	$(PY) -m inucell.checks.arrays build/check-arrays

signoff: netlists gds
	@status=0; for design in $(DESIGNS); do \
		echo "== signoff run signoff/$$design.toml"; \
		signoff run signoff/$$design.toml || status=1; \
	done; exit $$status

test: netlists gds pytest check-layout check-arrays signoff

clean:
	rm -rf build
