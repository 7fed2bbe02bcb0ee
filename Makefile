BUILD ?= build
CONFIG = signoff/native_if_filter.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV = $(BUILD)/venv
PYTHON = $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tone test measure-tests signoff pending clean

all: $(BUILD)/rotator.spice

include synth/rotator.mk

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tone: $(BUILD)/rotator.spice $(VENV)/ready
	signoff sim $(CONFIG) tone --corner tt

measure-tests: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(BUILD)/rotator.spice $(VENV)/ready
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: measure-tests pending signoff

clean:
	rm -rf $(BUILD)
