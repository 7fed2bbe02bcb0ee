# long records, run outside CI; results in doc/records, run folders in build/records

RECORDS_RUNS = $(BUILD)/records
RECORDS_DOC = doc/records
RECORDS_SIM = signoff sim $(CONFIG)
RECORDS_OWN = signoff sim records/records.toml
MISMATCH_CORES ?= 4
RECORD_CORNERS = tt ss_cold ff_hot
WHOLE_FILTER = $(BUILD)/rotator.spice layout $(VENV)/ready

.PHONY: records records-response records-code records-linearity records-mismatch records-waveforms \
	records-octal-mismatch records-offset records-sar records-octal records-clock-cost

records: records-response records-code records-linearity records-mismatch records-waveforms records-octal-mismatch \
	records-offset records-sar records-octal

# one signoff run a folder, with its exit status written next to it; a failed run is recorded by the
# record's script, so it never stops make. delete the status file to run it again.
define record_run
	mkdir -p $(RECORDS_RUNS)
	rm -f $@
	status=0; $(1) --out $(basename $@) > $(basename $@).log 2>&1 || status=$$?; echo $$status > $@
endef

$(RECORDS_RUNS)/trim_%.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_SIM) trim --corner $* --samples 0 -j 1)

# the trim bench's replay at an end code
$(RECORDS_RUNS)/replay_code%.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_OWN) replay --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) \
		--at code=$(firstword $(subst _, ,$*)) -j 1)

$(RECORDS_RUNS)/gm_transfer.status: | $(VENV)/ready
	$(call record_run,$(RECORDS_OWN) gm_transfer -j 1)

$(RECORDS_RUNS)/mismatch.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_SIM) trim --corner ss_cold --samples 30 -j $(MISMATCH_CORES))

# the offset bench in ten samples and the resetting SAR bench, out of CI since the octal stage
$(RECORDS_RUNS)/offset.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_OWN) offset --corner ss_cold --samples 10 -j $(MISMATCH_CORES))

$(RECORDS_RUNS)/sar.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_OWN) sar -j 3)

$(RECORDS_RUNS)/octal.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_OWN) octal_trim --samples 0 -j 3)

# MODE high in ten samples, too long for CI
$(RECORDS_RUNS)/octal_mismatch.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_SIM) octal_trim --corner ss_cold --samples 10 -j $(MISMATCH_CORES))

# the cost of a clock of each whole-filter circuit; run it with nothing else on the machine
$(RECORDS_RUNS)/clock_cost.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_OWN) clock_cost --corner tt -j 1)

records-clock-cost: $(RECORDS_RUNS)/clock_cost.status
	grep -q "cpu_s_per_clock_logic_high" $(RECORDS_RUNS)/clock_cost.log || { echo "clock_cost: no figures, see $(RECORDS_RUNS)/clock_cost.log" >&2; exit 1; }
	cp $(RECORDS_RUNS)/clock_cost.log $(RECORDS_DOC)/run_clock_cost.log

$(RECORDS_RUNS)/startup.status: | $(VENV)/ready
	$(call record_run,$(RECORDS_SIM) startup -j 1)

$(RECORDS_RUNS)/settle.status: | $(WHOLE_FILTER)
	$(call record_run,$(RECORDS_SIM) settle --corner ss_cold -j 1)

TRIM_RUNS = $(RECORD_CORNERS:%=$(RECORDS_RUNS)/trim_%.status)
END_CODE_RUNS = $(foreach code,0 31,$(RECORD_CORNERS:%=$(RECORDS_RUNS)/replay_code$(code)_%.status))

records-response: $(TRIM_RUNS)
	$(PYTHON) records/response.py --runs $(RECORDS_RUNS) --out $(RECORDS_DOC)

records-code: $(TRIM_RUNS) $(END_CODE_RUNS)
	$(PYTHON) records/code.py --runs $(RECORDS_RUNS) --out $(RECORDS_DOC)

records-linearity: $(TRIM_RUNS) $(RECORDS_RUNS)/gm_transfer.status
	$(PYTHON) records/linearity.py --runs $(RECORDS_RUNS) --out $(RECORDS_DOC)

records-mismatch: $(RECORDS_RUNS)/mismatch.status
	$(PYTHON) records/mismatch.py --runs $(RECORDS_RUNS) --out $(RECORDS_DOC)

records-octal-mismatch: $(RECORDS_RUNS)/octal_mismatch.status
	$(PYTHON) records/mismatch.py --runs $(RECORDS_RUNS) --out $(RECORDS_DOC) --bench octal_trim --samples 10 --irr-min 18

# the rows' figures as signoff judged them, missed rows too; a run that gave no table leaves no copy
records-offset records-sar records-octal: records-%: $(RECORDS_RUNS)/%.status
	test -s $(RECORDS_RUNS)/$*/spec/values.csv || { echo "$*: no figures, see $(RECORDS_RUNS)/$*.log" >&2; exit 1; }
	cp $(RECORDS_RUNS)/$*/spec/values.csv $(RECORDS_DOC)/values_$*.csv
	cp $(RECORDS_RUNS)/$*.log $(RECORDS_DOC)/run_$*.log

records-waveforms: $(RECORDS_RUNS)/startup.status $(RECORDS_RUNS)/settle.status
	$(PYTHON) records/waveforms.py --runs $(RECORDS_RUNS) --out $(RECORDS_DOC)
