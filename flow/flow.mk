# the rotator through the kit's stock OpenROAD flow
FLOW_WORK = $(BUILD)/flow

.PHONY: flow flow-picture

# the flow bench by hand: the flow, the timing at both corners, then its figures
flow:
	SIGNOFF_DIR=$(FLOW_WORK) python3 measure/flow.py

# the outline, and the power ring and straps on the top metals, which would cover the cells, stay out
flow-picture:
	$(PYTHON_EXE) layout/plot.py $(FLOW_WORK)/orfs/results/ihp-sg13g2/rotator/base/6_final.gds doc/rotator_layout.png \
		640x640 125 126 133 134 189/4
