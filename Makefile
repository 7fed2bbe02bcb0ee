BUILD ?= build
CONFIG = signoff/native_if_filter.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV = $(BUILD)/venv
PYTHON = $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tone test measure-tests signoff pending clean layout layout-picture crossings record-values datasheet

all: $(BUILD)/rotator.spice

include synth/rotator.mk
include flow/flow.mk
include records/records.mk

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tone: $(BUILD)/rotator.spice layout $(VENV)/ready
	signoff sim $(CONFIG) tone --corner tt

# rebuilt every time, since a fault patches the script in a copy
layout:
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/cs_stage.gds
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cs_stage.tcl < /dev/null
	test -s $(BUILD)/layout/cs_stage.gds

# outlines and fill layers stay out of the picture
layout-picture: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/cs_stage.gds doc/cs_stage_layout.png 560x1000 189/4 189/0 235/4

# crossed corners, run once outside CI; figures in build/signoff/crossings/spec/table.md
crossings: $(BUILD)/rotator.spice $(VENV)/ready layout
	signoff run corners/crossings.toml $(CROSSINGS_FLAGS)

# figures of the last whole signoff run, copied for the datasheet with the run that made them
SIGNOFF_OUT ?= $(BUILD)/signoff
SIGNOFF_RUN ?= signoff run of $(shell git rev-parse --short HEAD)
SIGNOFF_LABEL ?= sign-off run
record-values:
	for config in native_if_filter cs_stage; do \
		test -s $(SIGNOFF_OUT)/$$config/spec/values.csv || { echo "no $(SIGNOFF_OUT)/$$config/spec/values.csv" >&2; exit 1; }; \
		cp $(SIGNOFF_OUT)/$$config/spec/values.csv doc/records/values_$$config.csv; done
	printf 'configuration,label,run\nnative_if_filter,%s,%s\ncs_stage,%s,%s\n' "$(SIGNOFF_LABEL)" "$(SIGNOFF_RUN)" \
		"$(SIGNOFF_LABEL)" "$(SIGNOFF_RUN)" > doc/records/signoff_runs.csv

# datasheet and its plots, from the copied figures and the long records, with the core's layout
datasheet: $(VENV)/ready layout-picture
	$(PYTHON) doc/datasheet.py --records doc/records --out doc

measure-tests: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(BUILD)/rotator.spice layout $(VENV)/ready
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: measure-tests pending signoff

clean:
	rm -rf $(BUILD)
