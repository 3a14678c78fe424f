VENV_PYTHON ?= python3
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

.PHONY: all size netlist predict check views layout signoff test clean

all: signoff

.venv/.installed: pyproject.toml
	$(VENV_PYTHON) -m venv .venv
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
