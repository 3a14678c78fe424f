PYTHON_FLOOR := 3.12
PYTHON_CANDIDATES = $(or $(VENV_PYTHON),python3.13 python3.12 python3)
PYTHON := .venv/bin/python
GABLE := .venv/bin/gable-bias
DESIGN := design/vth_extractor.toml
VIEWS := build/views
SIZING := $(VIEWS)/design/vth_extractor.sizing.toml
NETLISTS := $(VIEWS)/cells/sbcs.spice $(VIEWS)/cells/modes.spice $(VIEWS)/cells/vth_extractor.spice
PREDICTIONS := $(VIEWS)/predictions/vth_extractor.csv
HEADROOM := $(VIEWS)/predictions/vth_extractor.headroom.csv
SWITCHES := $(VIEWS)/predictions/vth_extractor.switches.csv

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

.PHONY: all size netlist predict check views layout signoff test clean python-version

all: signoff

# the venv's python
# A candidate counts only once it has run and printed its version. pyenv keeps shims such as
# python3.12 on PATH that fail when that version is not installed for the current pyenv setting.
floor_major := $(word 1,$(subst ., ,$(PYTHON_FLOOR)))
floor_minor := $(word 2,$(subst ., ,$(PYTHON_FLOOR)))
probe_python = $(shell \
	set -f; \
	for candidate in $(PYTHON_CANDIDATES); do \
		version=$$("$$candidate" -c 'import sys; print("%d.%d.%d" % tuple(sys.version_info[:3]))' 2>/dev/null) || continue; \
		IFS=.; set -- $$version; IFS=' '; major=$$1; minor=$$2; \
		[ "$$major" -ge 0 ] 2>/dev/null && [ "$$minor" -ge 0 ] 2>/dev/null || continue; \
		if [ "$$major" -gt $(floor_major) ] || { [ "$$major" -eq $(floor_major) ] && [ "$$minor" -ge $(floor_minor) ]; }; then \
			echo "$$candidate $$version"; exit 0; \
		fi; \
		found="$${found:+$$found, }$$candidate is $$version"; \
	done; \
	echo "! $${found:-none of $(PYTHON_CANDIDATES) runs}")
pick_python = $(if $(filter-out !,$(firstword $1)),$1,$(error need Python $(PYTHON_FLOOR) or newer; $(wordlist 2,99,$1)))
venv_python = $(call pick_python,$(probe_python))

python-version:
	@echo $(venv_python)

.venv/.installed: pyproject.toml
	$(firstword $(venv_python)) -m venv .venv
	.venv/bin/pip install -q -e .
	touch $@

# sizing and calibration, rebuilt under build/ and compared with the committed views by signoff
$(SIZING): $(DESIGN) .venv/.installed gable_bias/*.py
	$(GABLE) size $(DESIGN) --into $(VIEWS)

$(NETLISTS) &: $(SIZING)
	$(GABLE) netlist $(DESIGN) --into $(VIEWS)

$(PREDICTIONS) $(HEADROOM) $(SWITCHES) &: $(SIZING)
	$(GABLE) predict $(DESIGN) --into $(VIEWS)

size: $(SIZING)
netlist: $(NETLISTS)
predict: $(PREDICTIONS)

# the committed as-drawn sizes before any bench; the rebuilt views are signoff's to compare
check: .venv/.installed
	$(GABLE) check $(DESIGN)

# after a design change: take the rebuilt views into the committed tree
views: $(SIZING) $(NETLISTS) $(PREDICTIONS) $(HEADROOM) $(SWITCHES)
	cp $(SIZING) design/
	cp $(NETLISTS) cells/
	cp $(PREDICTIONS) $(HEADROOM) $(SWITCHES) predictions/

include layout/layout.mk

layout: build/layout/sbcs.gds build/layout/modes.gds build/layout/vth_extractor.gds

signoff: $(SIZING) $(NETLISTS) $(PREDICTIONS) $(HEADROOM) $(SWITCHES) check layout
	signoff run signoff/vth_extractor.toml

test: .venv/.installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
