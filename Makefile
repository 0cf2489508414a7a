CONFIG ?= amquell.toml
PROFILE ?=
BUILD ?= build
PYTHON ?= python3
VENV ?= .venv
SUBMIT ?=
JOBS ?= $(shell nproc)

AMQUELL = $(VENV)/bin/python -m amquell.cli --config $(CONFIG) $(if $(PROFILE),--profile $(PROFILE)) --build $(BUILD)

.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.PHONY: all libraries ceilings ceiling-study sample timing-index edges ranges range-ramp edge-study test unit qa \
	qa-sample node-check mapping paths paths-sample signoff signoff-sample datasheet datasheet-sample histogram \
	histogram-sample clean

all: $(VENV)/.done $(BUILD)/plan.mk
	$(MAKE) -f $(BUILD)/plan.mk -f Makefile -j $(JOBS) CONFIG=$(CONFIG) PROFILE=$(PROFILE) BUILD=$(BUILD) libraries

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(BUILD)/plan.mk: $(CONFIG) $(VENV)/.done
	mkdir -p $(BUILD)
	$(AMQUELL) plan > $@.partial
	mv $@.partial $@

# every job of plan.mk and the cell make files appends its start and end to $(BUILD)/jobs.log
libraries: $(LIBS) $(QCRIT) $(SER)

# the ceiling transient of every row at fanout 1 and the shortest constants
ceilings: $(VENV)/.done $(BUILD)/plan.mk
	$(MAKE) -f $(BUILD)/plan.mk -f Makefile -j $(JOBS) CONFIG=$(CONFIG) PROFILE=$(PROFILE) BUILD=$(BUILD) $(BUILD)/ceiling.txt

$(BUILD)/ceiling.txt: $(CEILING_FILES)
	$(AMQUELL) ceiling-report $@ $^

ceiling-study:
	$(MAKE) CONFIG=$(CONFIG) PROFILE=ceiling BUILD=build/ceiling ceilings

sample:
	$(MAKE) CONFIG=$(CONFIG) PROFILE=sample BUILD=build/sample all

# the refined index of every arc of a profile, to be committed and named by another profile's timing_index
timing-index: $(VENV)/.done $(BUILD)/plan.mk
	$(MAKE) -f $(BUILD)/plan.mk -f Makefile -j $(JOBS) CONFIG=$(CONFIG) PROFILE=$(PROFILE) BUILD=$(BUILD) index/$(PROFILE).json

index/$(PROFILE).json: $(ARC_FILES)
	$(AMQUELL) index $@ $^

# the pre-driver edges of every corner, to be committed; arcs read them where [timing] edge is "recorded"
edges: $(VENV)/.done
	$(AMQUELL) edges

# the range of every flavour's cards at each corner and supply, to be committed, with its table for the results
ranges: $(VENV)/.done
	$(AMQUELL) ranges
	$(AMQUELL) range-table > doc/generated/ranges.rst.partial
	mv doc/generated/ranges.rst.partial doc/generated/ranges.rst

# the DC sweep of one flavour and corner against a slow transient ramp, as a figure and table for the results
RAMP_CORNER ?= tt

range-ramp: $(VENV)/.done
	$(AMQUELL) range-ramp $(FLAVOUR) $(RAMP_CORNER) --target doc/generated

# the CI sample's timing with each input edge, judged by signoff, and the kit error of both side by side
edge-study: $(VENV)/.done
	$(MAKE) CONFIG=$(CONFIG) PROFILE=edge_ramp BUILD=build/edge_ramp all
	$(MAKE) CONFIG=$(CONFIG) PROFILE=edge_recorded BUILD=build/edge_recorded all
	signoff run signoff/edge_ramp.toml
	signoff run signoff/edge_recorded.toml
	$(AMQUELL) edge-study --edge ramp=build/signoff/edge_ramp/models \
		--edge recorded=build/signoff/edge_recorded/models > build/edge_study.rst.partial
	mv build/edge_study.rst.partial build/edge_study.rst

qa: all
	$(AMQUELL) qa

qa-sample:
	$(MAKE) CONFIG=$(CONFIG) PROFILE=sample BUILD=build/sample qa

# a page of plots and tables per cell of the profile, and the book of them all, in $(BUILD)/datasheet
datasheet: all
	$(AMQUELL) datasheet

datasheet-sample:
	$(MAKE) CONFIG=$(CONFIG) PROFILE=sample BUILD=build/sample datasheet

# the adder mapped with every written library, and with each of its cells left out in turn
mapping: all
	$(AMQUELL) map

# the longest mapped path of each corner, timed by OpenSTA and simulated by ngspice
paths: mapping
	$(AMQUELL) paths

paths-sample:
	$(MAKE) CONFIG=$(CONFIG) PROFILE=sample BUILD=build/sample paths

# the named node of the planted faults, rerun on its own with the pulse specs of the CI sample
NODE ?= INVx1_ASAP7_75t_R tt --net Y --state A=0 --strike nmos_drain
NODE_PROFILE ?= sample

node-check: $(VENV)/.done
	$(VENV)/bin/python -m amquell.cli --config $(CONFIG) --profile $(NODE_PROFILE) --build $(BUILD) node $(NODE)

unit: $(VENV)/.done
	$(VENV)/bin/python -m pytest -q -rx

signoff-sample: sample
	signoff run signoff/sample.toml

signoff:
	signoff run signoff/asap7.toml

# the kit error of one flavour from the models that its signoff run left, as a histogram and a table
SIGNOFF_NAME ?= sample
FLAVOUR ?= R

histogram: $(VENV)/.done
	$(AMQUELL) histogram --signoff build/signoff/$(SIGNOFF_NAME) --flavour $(FLAVOUR) --target $(BUILD)/histogram

histogram-sample:
	$(MAKE) CONFIG=$(CONFIG) PROFILE=sample BUILD=build/sample SIGNOFF_NAME=sample FLAVOUR=R histogram

# unit tests beside the sample build, which would otherwise leave a core idle for their eight minutes
test: $(VENV)/.done
	$(MAKE) -j 2 unit sample
	$(MAKE) qa-sample datasheet-sample paths-sample signoff-sample histogram-sample

clean:
	rm -rf build
