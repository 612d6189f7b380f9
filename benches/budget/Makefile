# CI budget probes and the second simulation of the merged netlist

export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := ../..
BUILD := $(ROOT)/build/budget
MERGED := $(ROOT)/build/merged
PYTHON ?= /usr/bin/python3
CELLS := enable_retimer level_shifter_4x level_shifter_4x_high group_driver_1 group_driver_2 group_driver_4 group_driver_8 \
         segment_unit_full
NETLISTS := finger merged
BURSTS := 16m 300m
SETTINGS := gear gear_trtol30 gear_trtol100 gear_reltol4e-3 trap
SECOND_CORNERS := tt ss_cold
PERIOD_16m := 62.5e-9
PERIOD_300m := 3.33333e-9

# the group bench's own post-processor, read from the primitives' configuration
GROUP_POST := $(shell cd $(ROOT) && $(PYTHON) -c "import tomllib; \
  print(next(b['post'] for b in tomllib.load(open('signoff/primitives.toml', 'rb'))['bench'] \
  if b['name'] == 'group'))")

BURST_RUNS := $(foreach n,$(NETLISTS),$(foreach b,$(BURSTS),$(foreach s,$(SETTINGS),$(BUILD)/$(b)/$(n)_$(s)/figures.txt)))
AGREE_RUNS := $(foreach b,$(BURSTS),$(foreach n,$(NETLISTS),$(foreach s,$(SETTINGS),$(BUILD)/$(b)/$(n)_$(s)/agree.txt)))
SECOND_RUNS := $(foreach c,$(SECOND_CORNERS),$(foreach n,$(NETLISTS),$(BUILD)/group/$(c)/$(n)/figures.txt))

.PHONY: all second

all: $(BUILD)/summary.txt

second: $(BUILD)/second.txt

# cells of one netlist kind, per finger or merged
$(BUILD)/cells_%.spice: $(CELLS:%=$(MERGED)/%.spice)
	@mkdir -p $(@D)
	@test "$*" = finger -o "$*" = merged || { echo "budget: no netlist kind $*"; exit 1; }
	@for cell in $(CELLS); do \
	  if [ "$*" = finger ]; then cat $(MERGED)/$$cell.finger.spice; else cat $(MERGED)/$$cell.spice; fi; \
	done > $@

# the same cells from their schematics, to scale the driver's schematic benches to the
# merged extraction
$(BUILD)/cells_schematic.spice: $(CELLS:%=$(ROOT)/build/netlist/%.spice)
	@mkdir -p $(@D)
	@cat $^ > $@

# one timed burst on one thread: burst, netlist kind and setting from the folder's name
$(BUILD)/%/figures.txt: burst.sp probe.inc burst_16m.inc burst_300m.inc corner_tt.inc $(SETTINGS:%=setting_%.inc) \
                        $(BUILD)/cells_finger.spice $(BUILD)/cells_merged.spice $(BUILD)/cells_schematic.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	@burst=$$(dirname $*); run=$$(basename $*); netlist=$${run%%_*}; setting=$${run#*_}; \
	  cp $(SPICEINIT) $(@D)/.spiceinit && cp corner_tt.inc $(@D)/corner.inc \
	  && cp $(ROOT)/signoff/tx_driver.coil.sp $(@D)/coil.sp && cp burst_$$burst.inc $(@D)/burst.inc \
	  && cp setting_$$setting.inc $(@D)/setting.inc && cp $(BUILD)/cells_$$netlist.spice $(@D)/cells.spice \
	  && cp burst.sp probe.inc $(@D)/
	@echo "budget: $*"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b burst.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	@grep -E '^turnoff_ns = ' $(@D)/ngspice.log > $(@D)/turnoff.txt \
	  || { echo "budget: no turn-off in $(@D)"; exit 1; }
	@burst=$$(dirname $*); period=$$(case $$burst in 16m) echo $(PERIOD_16m);; 300m) echo $(PERIOD_300m);; esac); \
	  cd $(ROOT) && $(PYTHON) -m lattx.measure.pulses --data build/budget/$*/burst.txt --period $$period \
	    --supply twice --pair out:vp:vn > build/budget/$*/pulses.txt
	@cat $(@D)/time.txt $(@D)/turnoff.txt $(@D)/pulses.txt > $@

# each setting against the per-finger netlist at the defaults
define agree_rule
$(BUILD)/$(1)/%/agree.txt: $(BUILD)/$(1)/%/figures.txt $(BUILD)/$(1)/finger_gear/figures.txt
	@cd $(ROOT) && $(PYTHON) -m lattx.measure.agree build/budget/$(1)/finger_gear/figures.txt \
	    build/budget/$(1)/$$*/figures.txt --within turnoff_ns:0.02 --within out_min_pct:1 \
	    --within out_a_pulses:0 --within out_b_pulses:0 > build/budget/$(1)/$$*/agree.txt 2>&1; \
	  echo "agree_code = $$$$?" >> build/budget/$(1)/$$*/agree.txt
endef
$(foreach b,$(BURSTS),$(eval $(call agree_rule,$(b))))

# cells as signoff extracts them for the primitives, the units with wire resistance
$(BUILD)/cells_rc.spice: $(MERGED)/segment_unit_full.spice $(MERGED)/group_driver_8.spice
	@mkdir -p $(@D)
	cd $(ROOT) && signoff extract signoff/primitives.toml segment_unit_full group_driver_8 \
	  && cat build/extracted/segment_unit_full.spice build/extracted/group_driver_8.spice > build/budget/cells_rc.spice \
	  && rm build/extracted/segment_unit_full.spice build/extracted/group_driver_8.spice

# operating points of the group, timed, on the merged or the wire-resistance netlist
$(BUILD)/codes_%/figures.txt: codes.sp corner_tt.inc $(BUILD)/cells_%.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit && cp corner_tt.inc $(@D)/corner.inc \
	  && cp $(ROOT)/signoff/tx_driver.coil.sp $(@D)/coil.sp && cp $(BUILD)/cells_$*.spice $(@D)/cells.spice \
	  && cp codes.sp $(@D)/
	@echo "budget: codes on $*"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b codes.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	@grep -E '^points = ' $(@D)/ngspice.log > $(@D)/points.txt && grep -qE '^full += ' $(@D)/ngspice.log \
	  || { echo "budget: the sweep did not finish in $(@D)"; exit 1; }
	@cat $(@D)/time.txt $(@D)/points.txt > $@

# the circuit powered down for 1.5 us, timed
$(BUILD)/idle/figures.txt: idle.sp idle.inc probe.inc corner_tt.inc $(BUILD)/cells_merged.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit && cp corner_tt.inc $(@D)/corner.inc \
	  && cp $(ROOT)/signoff/tx_driver.coil.sp $(@D)/coil.sp && cp $(BUILD)/cells_merged.spice $(@D)/cells.spice \
	  && cp idle.sp idle.inc probe.inc $(@D)/
	@echo "budget: idle"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b idle.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	@grep -E '^quiet_max = ' $(@D)/ngspice.log > $(@D)/quiet.txt \
	  || { echo "budget: the idle run did not finish in $(@D)"; exit 1; }
	@cat $(@D)/time.txt $(@D)/quiet.txt > $@

# count the PSP instances and collect the runs, one line each
$(BUILD)/summary.txt: $(BURST_RUNS) $(AGREE_RUNS) $(BUILD)/codes_merged/figures.txt \
                      $(BUILD)/codes_rc/figures.txt $(BUILD)/idle/figures.txt
	@for cell in $(CELLS); do \
	  finger=$$(grep -ciE '^x.* sg13_(hv|lv)_(n|p)mos ' $(MERGED)/$$cell.finger.spice); \
	  merged=$$(grep -ciE '^x.* sg13_(hv|lv)_(n|p)mos ' $(MERGED)/$$cell.spice); \
	  test "$$finger" -gt 0 -a "$$merged" -gt 0 || { echo "budget: no PSP instance in $$cell"; exit 1; }; \
	  echo "psp $$cell finger = $$finger merged = $$merged"; \
	done > $@.part
	@for run in $(BURST_RUNS); do \
	  folder=$$(dirname $$run); \
	  agrees=$$(grep -q '^agree_code = 0$$' $$folder/agree.txt && echo yes || echo no); \
	  echo "$$(echo $$folder | sed 's|$(BUILD)/||; s|/| |')" $$(tr '\n' ' ' < $$run) "agrees = $$agrees"; \
	done >> $@.part
	@for run in codes_merged codes_rc idle; do echo "$$run" $$(tr '\n' ' ' < $(BUILD)/$$run/figures.txt); done >> $@.part
	@mv $@.part $@ && cat $@

# the group bench on both netlists of the group of eight
$(BUILD)/group/%/figures.txt: $(ROOT)/benches/group.sp $(BUILD)/cells_finger.spice $(BUILD)/cells_merged.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	@corner=$$(dirname $*); netlist=$$(basename $*); \
	  cp $(SPICEINIT) $(@D)/.spiceinit && cp $(BUILD)/cells_$$netlist.spice $(@D)/cells.spice \
	  && { cat corner_$$corner.inc; echo ".include $(abspath $(ROOT))/signoff/tx_driver.coil.sp"; \
	       echo ".include cells.spice"; cat $(ROOT)/benches/group.sp; } > $(@D)/run.sp
	@echo "budget: group $*"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b run.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	@cd $(@D) && export SIGNOFF_DIR=. PYTHONPATH=$(abspath $(ROOT)) && $(GROUP_POST) > post.txt
	@cat $(@D)/time.txt $(@D)/post.txt > $@

$(BUILD)/second.txt: $(SECOND_RUNS)
	@status=0; for corner in $(SECOND_CORNERS); do \
	  echo "corner $$corner"; \
	  (cd $(ROOT) && $(PYTHON) -m lattx.measure.agree build/budget/group/$$corner/finger/figures.txt \
	    build/budget/group/$$corner/merged/figures.txt --within g8_plateau_v:0.1% \
	    --within g8_turnoff_b_ns:0.02 --within g8_gap_ns:0.02 --within g8_dead_min_ns:0.02 \
	    --within g8_dead_max_ns:0.02) || status=1; \
	done > $@.part; cat $@.part; test $$status = 0 && mv $@.part $@
