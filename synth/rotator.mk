BUILD ?= build
ROTATOR_WORK = $(BUILD)/rotator
ROTATOR_LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ROTATOR_KIT_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# yosys reads its inputs through links in the work folder, because a .ys script cannot expand variables
$(ROTATOR_WORK)/rotator.json: rtl/rotator.sv synth/rotator.ys $(ROTATOR_LIBERTY)
	mkdir -p $(ROTATOR_WORK)
	ln -sf $(abspath rtl/rotator.sv) $(ROTATOR_WORK)/rotator.sv
	ln -sf $(abspath $(ROTATOR_LIBERTY)) $(ROTATOR_WORK)/cells.lib
	cd $(ROTATOR_WORK) && TMPDIR=/tmp yosys -q -l yosys.log -s $(abspath synth/rotator.ys)

$(BUILD)/rotator.spice: $(ROTATOR_WORK)/rotator.json rtl/rotator.sv synth/rotator_spice.py $(ROTATOR_KIT_SPICE)
	python3 synth/rotator_spice.py $< rtl/rotator.sv $(ROTATOR_KIT_SPICE) $@
