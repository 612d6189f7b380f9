# Output-stage sizing study

export PDK := ihp-sg13g2

BUILD := ../../build/study
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

CANDIDATES := C1 C2 C3 C4 C5 W1 W2 W3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
CHOSEN := W3
SEEDS := $(shell seq -w 1 20)

SWEEP_FIGURES := peak_v min_step_ratio idd_max_ma leg_ohm up_share down_share seg_max_ma seg_idd_code_ma
CODE_FIGURES := $(SWEEP_FIGURES) leak_ua clamp_ohm seg_limit_ma segment_ohm
EXTRACTED_FIGURES := peak_v min_step_ratio idd_max_ma leg_ohm seg_max_ma seg_idd_code_ma
LINEAR_FIGURES := $(SWEEP_FIGURES) hand_peak_v hand_idd_max_ma hand_ratio max_error_mv
DEVICE_FIGURES := $(foreach n,060 080 100,nmos_l$(n)_ron_kohm_um nmos_l$(n)_leak_pa_um) $(foreach p,040 045,pmos_l$(p)_ron_kohm_um) \
                  down_w44_ron_kohm_um down_w44_leak_pa_um up_w80_ron_kohm_um clamp_w45_ron_kohm_um \
                  down_w66_ron_kohm_um down_w66_leak_pa_um up_w120_ron_kohm_um
NUMBER := [-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?

COMMON := sweep.inc bridge.inc ../../signoff/tx_driver.coil.sp

CORNER_RUNS := $(foreach c,$(CANDIDATES),$(foreach k,$(CORNERS),$(BUILD)/$(c)/$(k)/figures.txt))
DEVICE_RUNS := $(foreach k,$(CORNERS),$(BUILD)/devices/$(k)/figures.txt)
LINEAR_RUN := $(BUILD)/linear/tt/figures.txt
MC_RUNS := $(foreach s,$(SEEDS),$(BUILD)/$(CHOSEN)/tt_mc$(s)/figures.txt)
EXTRACTED_RUNS := $(foreach k,$(CORNERS),$(BUILD)/extracted/$(k)/figures.txt)
EXTRACTED_LEG := ../../build/extracted/output_leg_full.spice

# Set EXTRACTED=no to leave the extracted sweep out while the chosen leg is not drawn yet, and
# the summary says so. By default the sweep runs, and a failed extraction fails the study.
EXTRACTED ?= yes
ifeq ($(filter yes no,$(EXTRACTED)),)
$(error EXTRACTED must be yes or no, not '$(EXTRACTED)')
endif
SUMMARY_RUNS := $(DEVICE_RUNS) $(CORNER_RUNS) $(LINEAR_RUN) $(MC_RUNS) $(if $(filter yes,$(EXTRACTED)),$(EXTRACTED_RUNS))

.PHONY: all carrier clean FORCE

all: $(BUILD)/summary.txt

# run one deck: deck, sizing, corner, figures, seed
define run
	@echo "study: $(patsubst $(BUILD)/%/figures.txt,%,$@)"
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit
	@if [ -n "$(2)" ]; then cp $(2) $(@D)/sizing.inc; fi
	@cp $(3) $(@D)/corner.inc
	@if [ -n "$(6)" ]; then cp $(6) $(@D)/; fi
	@if [ -n "$(5)" ]; then echo ".options seed=$(5)" >> $(@D)/corner.inc; fi
	@cd $(@D) && ngspice -b $(CURDIR)/$(1) > ngspice.log 2>&1 \
	  || { echo "study: ngspice failed in $(@D)"; tail -n 20 ngspice.log; exit 1; }
	@cd $(@D) && for figure in $(4); do \
	  grep -E "^$$figure = $(NUMBER)$$" ngspice.log \
	    || { echo "study: $$figure missing in $(@D)" >&2; exit 1; }; \
	done > figures.part && mv figures.part figures.txt
endef

# probe the switch devices
$(BUILD)/devices/%/figures.txt: devices.sp corner_%.inc
	$(call run,devices.sp,,corner_$*.inc,$(DEVICE_FIGURES))

# run every candidate at every corner
define corner_rule
$(BUILD)/$(1)/$(2)/figures.txt: codes.sp legs_kit.inc sizing_$(1).inc corner_$(2).inc $(COMMON)
	$$(call run,codes.sp,sizing_$(1).inc,corner_$(2).inc,$(CODE_FIGURES))
endef
$(foreach c,$(CANDIDATES),$(foreach k,$(CORNERS),$(eval $(call corner_rule,$(c),$(k)))))

# sample mismatch of the chosen leg
define seed_rule
$(BUILD)/$(CHOSEN)/tt_mc$(1)/figures.txt: codes.sp legs_kit.inc sizing_$(CHOSEN).inc corner_tt_mc.inc $(COMMON)
	$$(call run,codes.sp,sizing_$(CHOSEN).inc,corner_tt_mc.inc,$(CODE_FIGURES),$(patsubst 0%,%,$(1)))
endef
$(foreach s,$(SEEDS),$(eval $(call seed_rule,$(s))))

# extract the drawn full leg
$(EXTRACTED_LEG): FORCE
	$(MAKE) -C ../.. all
	cd ../.. && signoff extract signoff/primitives.toml output_leg_full

# check the drawn leg against the chosen slice count
	@slices=$$(sed -n 's/^\.param slices=\([0-9]*\)$$/\1/p' sizing_$(CHOSEN).inc); \
	  drawn=$$(grep -c -w rppd $@); \
	  echo "study: $@ has $$drawn ballast segments, $(CHOSEN) has $$slices slices"; \
	  [ -n "$$slices" ] && [ "$$drawn" = "$$slices" ]

# run the chosen sizing on the extracted leg
$(BUILD)/extracted/%/figures.txt: extracted.sp legs_extracted.inc sizing_$(CHOSEN).inc corner_%.inc $(COMMON) $(EXTRACTED_LEG)
	$(call run,extracted.sp,sizing_$(CHOSEN).inc,corner_$*.inc,$(EXTRACTED_FIGURES),,$(EXTRACTED_LEG))

# check the linear bridge
$(LINEAR_RUN): linear.sp legs_linear.inc sizing_linear.inc corner_tt.inc $(COMMON)
	$(call run,linear.sp,sizing_linear.inc,corner_tt.inc,$(LINEAR_FIGURES))

# collect the figures
$(BUILD)/summary.txt: $(SUMMARY_RUNS) FORCE
	@for file in $(SUMMARY_RUNS); do \
	  run=$${file#$(BUILD)/}; \
	  sed "s|^|$${run%/figures.txt} |" $$file; \
	done > $@.part
	@worst=$$(sed -n 's/^min_step_ratio = //p' $(MC_RUNS) | sort -g | head -n 1); \
	  echo "$(CHOSEN)/tt_mc worst min_step_ratio = $$worst" >> $@.part
	@if [ "$(EXTRACTED)" = no ]; then echo "extracted sweep left out (EXTRACTED=no)" >> $@.part; fi
	@mv $@.part $@
	@echo "study: summary in $@"

# edges of the kit's smallest inverter into loads, for the carrier input limit
CARRIER_FIGURES := $(foreach t,-40 125,$(foreach c,10 20 30 40,rise_$(c)ff_t$(t)_ns fall_$(c)ff_t$(t)_ns))
carrier: $(BUILD)/carrier/figures.txt
	@cat $<

$(BUILD)/carrier/figures.txt: carrier_drive.sp
	@echo "study: carrier"
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit
	@cd $(@D) && ngspice -b $(CURDIR)/carrier_drive.sp > ngspice.log 2>&1 \
	  || { echo "study: ngspice failed in $(@D)"; tail -n 20 ngspice.log; exit 1; }
	@cd $(@D) && for figure in $(CARRIER_FIGURES); do \
	  grep -E "^$$figure = $(NUMBER)$$" ngspice.log \
	    || { echo "study: $$figure missing in $(@D)" >&2; exit 1; }; \
	done > figures.part && mv figures.part figures.txt

clean:
	rm -rf $(BUILD)
