SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2
SOURCES := $(filter-out checkercell/characterise.py,$(shell find checkercell -name '*.py')) pyproject.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists views test pytest check-rings $(KITS:%=check-rings-%) check-sequence $(KITS:%=check-sequence-%) \
	signoff characterise model model-rail $(KITS:%=model-rail-%) clean

all: $(KITS:%=build/%/.built)

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

build/%/.built: $(VENV)/.installed $(SOURCES)
	rm -rf build/$*/netlist build/$*/gds
	$(PY) -m checkercell.build $* build/$*
	touch $@

netlists: $(VENV)/.installed
	for kit in $(KITS); do $(PY) -m checkercell.build $$kit build/$$kit --netlist-only || exit 1; done

# Committed views are refreshed only on request, so that signoff's rebuilt check compares them with a fresh build.
views: all
	for kit in $(KITS); do mkdir -p views/$$kit && cp build/$$kit/netlist/*.spice views/$$kit/; done

# TESTS AND SIGN-OFF
test: pytest check-rings check-sequence signoff

pytest: all
	$(PY) -m pytest -q

# Extraction removes the dummy ring and the guard ring, so an own check proves them on the built matrix.
check-rings: $(KITS:%=check-rings-%)

$(KITS:%=check-rings-%): check-rings-%: build/%/.built
	$(PY) -m checkercell.checks.rings $* build/$*/gds/unary_matrix.gds

# The built sequence against a linear gradient of 5 percent along the rows, the columns and the diagonal.
check-sequence: $(KITS:%=check-sequence-%)

$(KITS:%=check-sequence-%): check-sequence-%: build/%/.built
	$(PY) -m checkercell.model.check $*

# The two kits are signed off at once, each in its own run folder.
signoff: all
	@mkdir -p build/logs
	@status=0; pids=""; \
	for kit in $(KITS); do \
	  ( start=$$(date +%s); signoff run signoff/trimdac8_$$kit.toml > build/logs/signoff_$$kit.txt 2>&1; code=$$?; \
	    echo $$(( $$(date +%s) - start )) > build/logs/signoff_$$kit.seconds; exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for kit in $(KITS); do \
	  echo "== signoff trimdac8_$$kit, wall time $$(cat build/logs/signoff_$$kit.seconds) s"; cat build/logs/signoff_$$kit.txt; \
	done; \
	exit $$status

# SIZING STUDY, OUTSIDE CI
characterise: $(VENV)/.installed
	$(PY) -m checkercell.characterise

# BEHAVIOURAL MODEL OF THE SEQUENCES AND THE RAIL DROP, OUTSIDE CI
model: model-rail $(VENV)/.installed
	$(PY) -m checkercell.model.study

model-rail: $(KITS:%=model-rail-%)

$(KITS:%=model-rail-%): model-rail-%: build/%/.built
	$(PY) -m checkercell.model.rail $*

clean:
	rm -rf build
