# CI budget probe: time the extracted group of eight units

export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := ../..
BUILD := $(ROOT)/build/budget
CELLS := group_driver_8 segment_unit_full

# extraction and largest time step of each run
VARIANTS := rc_0.2n rc_1n c_0.2n c_1n

.PHONY: all

all: $(BUILD)/summary.txt

# extract with capacitance only first, then as signoff does, so that build/extracted ends as signoff's
$(BUILD)/netlists/.stamp:
	@rm -rf $(BUILD)/netlists && mkdir -p $(BUILD)/netlists/c $(BUILD)/netlists/rc
	cd $(ROOT) && signoff extract benches/budget/c_only.toml $(CELLS)
	cd $(ROOT) && for cell in $(CELLS); do mv build/extracted/$$cell.spice build/budget/netlists/c/; done
	cd $(ROOT) && signoff extract signoff/primitives.toml $(CELLS)
	cd $(ROOT) && for cell in $(CELLS); do cp build/extracted/$$cell.spice build/budget/netlists/rc/; done
	@touch $@

# time one run on one thread
$(BUILD)/%/group8.txt: group8.sp $(BUILD)/netlists/.stamp
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit
	@printf '.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27\n' > $(@D)/corner.inc
	@parasitics=$$(echo $* | cut -d_ -f1); step=$$(echo $* | cut -d_ -f2); \
	  cp $(BUILD)/netlists/$$parasitics/*.spice $(@D)/ && sed "s/STEP/$$step/" group8.sp > $(@D)/group8.sp
	@echo "budget: $*"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b group8.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	@grep -q '^plateau' $(@D)/ngspice.log || { echo "budget: no plateau in $(@D)"; exit 1; }
	@{ cat $(@D)/time.txt; grep '^plateau' $(@D)/ngspice.log | awk '{print "plateau_v = " $$3}'; } \
	  | sed "s|^|$* |" > $@

# count the PSP instances and collect the runs
$(BUILD)/summary.txt: $(VARIANTS:%=$(BUILD)/%/group8.txt)
	@for parasitics in c rc; do \
	  group=$$(grep -ci '^x.*sg13_hv' $(BUILD)/netlists/$$parasitics/group_driver_8.spice); \
	  unit=$$(grep -ci '^x.*sg13_hv' $(BUILD)/netlists/$$parasitics/segment_unit_full.spice); \
	  test "$$group" -gt 0 -a "$$unit" -gt 0 || { echo "budget: no PSP instance found"; exit 1; }; \
	  echo "$$parasitics psp_group = $$group"; echo "$$parasitics psp_unit = $$unit"; \
	  echo "$$parasitics psp_total = $$((group + 8 * unit))"; \
	done > $@.part
	@cat $^ >> $@.part && mv $@.part $@
	@cat $@
