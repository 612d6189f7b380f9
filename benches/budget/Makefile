# CI budget probe: time the extracted group of eight units

export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
BUILD := ../../build/budget
EXTRACTED := ../../build/extracted/group_driver_8.spice ../../build/extracted/segment_unit_full.spice

.PHONY: all

all: $(BUILD)/group8.txt

# extract the two cells as signoff simulates them
$(EXTRACTED):
	$(MAKE) -C ../.. all
	cd ../.. && signoff extract signoff/primitives.toml group_driver_8 segment_unit_full

# time one run on one thread and count the PSP instances
$(BUILD)/group8.txt: group8.sp $(EXTRACTED)
	@rm -rf $(BUILD) && mkdir -p $(BUILD)
	@cp $(SPICEINIT) $(BUILD)/.spiceinit
	@printf '.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27\n' > $(BUILD)/corner.inc
	@cp group8.sp $(BUILD)/
	cd $(BUILD) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b group8.sp > ngspice.log 2>&1 \
	  || { tail -n 20 $(BUILD)/ngspice.log; exit 1; }
	@grep -q '^plateau' $(BUILD)/ngspice.log || { echo "budget: no plateau in the log"; exit 1; }
	@group=$$(grep -ci '^m.*sg13_hv\|^x.*sg13_hv' ../../build/extracted/group_driver_8.spice); \
	  unit=$$(grep -ci '^m.*sg13_hv\|^x.*sg13_hv' ../../build/extracted/segment_unit_full.spice); \
	  { echo "psp_group = $$group"; echo "psp_unit = $$unit"; \
	    echo "psp_total = $$((group + 8 * unit))"; cat $(BUILD)/time.txt; \
	    grep '^plateau' $(BUILD)/ngspice.log; } > $@.part && mv $@.part $@
	@cat $@
