PYTHON_FLOOR := 3.12
PYTHON_CANDIDATES = $(or $(VENV_PYTHON),python3.13 python3.12 python3)
PYTHON := .venv/bin/python
GABLE := .venv/bin/gable-bias
DESIGN := design/vth_extractor.toml
VIEWS := build/views
SIZING := $(VIEWS)/design/vth_extractor.sizing.toml
CELLS := sbcs modes clock vth_extractor
DRAWINGS := $(CELLS:%=xschem/%.sch)
SYMBOLS := $(CELLS:%=xschem/%.sym)
SIZED := $(CELLS:%=$(VIEWS)/xschem/%.sch)
TOOL_NETLISTS := $(CELLS:%=$(VIEWS)/tool/%.spice)
NETLISTS := $(CELLS:%=$(VIEWS)/cells/%.spice)
FIGURES := $(CELLS:%=$(VIEWS)/doc/figures/%.svg)
BENCH_DRAWINGS := line noise sbcs_dut vth_extractor_dut
BENCH_DECKS := $(BENCH_DRAWINGS:%=build/benches/%.sp)
PREDICTIONS := $(VIEWS)/predictions/vth_extractor.csv
HEADROOM := $(VIEWS)/predictions/vth_extractor.headroom.csv
SWITCHES := $(VIEWS)/predictions/vth_extractor.switches.csv
TIMING := $(VIEWS)/predictions/vth_extractor.clock.csv

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

.PHONY: all size netlist schematics figures benches predict check views layout signoff test clean python-version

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

# W and L from the sizing into copies of the drawings, and the tool's own netlists
$(SIZED) $(TOOL_NETLISTS) &: $(SIZING) $(DRAWINGS)
	$(GABLE) netlist $(DESIGN) --into $(VIEWS)

# the lvs schematics: xschem's netlists of the committed drawings
$(VIEWS)/cells/%.spice: xschem/%.sch $(SYMBOLS) xschem/xschemrc .venv/.installed
	$(GABLE) schematic $< --into $(VIEWS)/cells

$(VIEWS)/cells/vth_extractor.spice: xschem/sbcs.sch xschem/modes.sch xschem/clock.sch

# testbench decks for signoff's deck benches and the wiring of the command benches
build/benches/%.sp: xschem/benches/%.sch $(SYMBOLS) xschem/xschemrc .venv/.installed
	$(GABLE) schematic $< --deck --into build/benches

$(BENCH_DECKS): xschem/sbcs.sch
build/benches/vth_extractor_dut.sp: xschem/modes.sch xschem/clock.sch xschem/vth_extractor.sch

$(VIEWS)/doc/figures/%.svg: xschem/%.sch $(SYMBOLS) xschem/xschemrc .venv/.installed
	$(GABLE) schematic $< --svg --into $(VIEWS)/doc/figures

$(PREDICTIONS) $(HEADROOM) $(SWITCHES) $(TIMING) &: $(SIZING)
	$(GABLE) predict $(DESIGN) --into $(VIEWS)

size: $(SIZING)
netlist: $(SIZED) $(TOOL_NETLISTS)
schematics: $(NETLISTS)
figures: $(FIGURES)
benches: $(BENCH_DECKS)
predict: $(PREDICTIONS)

# the committed as-drawn sizes before any bench; the rebuilt views are signoff's to compare
check: .venv/.installed $(VIEWS)/cells/sbcs.spice
	$(GABLE) check $(DESIGN) --netlist $(VIEWS)/cells/sbcs.spice

# after a design change: take the rebuilt views into the committed tree
views: $(SIZING) $(SIZED) $(PREDICTIONS) $(HEADROOM) $(SWITCHES) $(TIMING)
	cp $(SIZING) design/
	cp $(SIZED) xschem/
	$(MAKE) $(NETLISTS) $(FIGURES)
	cp $(NETLISTS) cells/
	cp $(FIGURES) doc/figures/
	cp $(PREDICTIONS) $(HEADROOM) $(SWITCHES) $(TIMING) predictions/

include layout/layout.mk

# the modes cell as extracted, which the clock bench takes as its load
build/extracted/modes.spice: build/layout/modes.gds $(VIEWS)/cells/modes.spice signoff/vth_extractor.toml
	signoff extract signoff/vth_extractor.toml modes

layout: build/layout/sbcs.gds build/layout/modes.gds build/layout/clock.gds build/layout/vth_extractor.gds

signoff: $(SIZING) $(SIZED) $(TOOL_NETLISTS) $(NETLISTS) $(FIGURES) $(BENCH_DECKS) $(PREDICTIONS) $(HEADROOM) $(TIMING) \
		$(SWITCHES) build/extracted/modes.spice check layout
	signoff run signoff/vth_extractor.toml

test: .venv/.installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
