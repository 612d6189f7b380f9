# Hand calculations and second simulations of the driver's figures

export PDK := ihp-sg13g2
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
ROOT := ../..
BUILD := $(ROOT)/build/tx_driver
NETLIST := $(ROOT)/build/netlist
SIGNOFF := $(ROOT)/build/signoff
PYTHON ?= /usr/bin/python3
CORNER := ../budget/corner_tt.inc

.PHONY: check window-second

check: $(BUILD)/crosscheck.txt

# output legs at tt on the schematic netlists
$(BUILD)/legs/figures.txt: legs.sp $(ROOT)/benches/output_leg.sp $(CORNER) \
                           $(NETLIST)/output_leg_full.spice $(NETLIST)/output_leg_quarter.spice
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit && cp $(CORNER) $(@D)/corner.inc \
	  && cp legs.sp $(ROOT)/benches/output_leg.sp $(@D)/ \
	  && cat $(NETLIST)/output_leg_full.spice $(NETLIST)/output_leg_quarter.spice > $(@D)/cells.spice
	@echo "tx_driver: legs at tt"
	@cd $(@D) && ngspice -b legs.sp > ngspice.log 2>&1 || { tail -n 20 ngspice.log; exit 1; }
	@grep -E '^(full|quarter)_[a-z_]+ = ' $(@D)/ngspice.log > $(@D)/found.txt
	@grep -E '^\.param vdd=' $(CORNER) | sed 's/^\.param vdd=/vdd = /' | cat - $(@D)/found.txt > $@

# the code stepped in one transient at tt
$(BUILD)/code_steps/figures.txt: code_steps.sp $(CORNER) $(NETLIST)/tx_driver.spice \
                                 $(ROOT)/signoff/tx_driver.coil.sp
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit && cp $(CORNER) $(@D)/corner.inc \
	  && cp $(ROOT)/signoff/tx_driver.coil.sp $(@D)/coil.sp \
	  && cp $(NETLIST)/tx_driver.spice $(@D)/cells.spice && cp code_steps.sp $(@D)/
	@echo "tx_driver: code steps at tt"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b code_steps.sp > ngspice.log 2>&1 \
	  || { tail -n 20 ngspice.log; exit 1; }
	@grep -E '^steps_amplitude_[0-9]+ = ' $(@D)/ngspice.log > $@
	@test $$(wc -l < $@) -eq 16 || { echo "tx_driver: the code-step run gave $$(wc -l < $@) of 16 amplitudes"; exit 1; }

# The comparisons read the run logs of the last sign-off runs of both configurations.
$(BUILD)/crosscheck.txt: $(BUILD)/legs/figures.txt $(BUILD)/code_steps/figures.txt \
                         $(SIGNOFF)/tx_driver/spec/values.csv $(SIGNOFF)/primitives/spec/values.csv \
                         $(ROOT)/lattx/measure/crosscheck.py
	@cd $(ROOT) && $(PYTHON) -m lattx.measure.crosscheck \
	  --driver build/signoff/tx_driver/spec --parts build/signoff/primitives/spec \
	  --legs build/tx_driver/legs/figures.txt --steps build/tx_driver/code_steps/figures.txt \
	  > build/tx_driver/crosscheck.new; status=$$?; cat build/tx_driver/crosscheck.new; \
	  test $$status -eq 0 && mv build/tx_driver/crosscheck.new build/tx_driver/crosscheck.txt

# The window at tt with the solver settings of the sign-off bench (trap) and with gear, at the
# default trtol and at 30. The bench's own setting must agree with gear at the default; the
# others are printed for the budget.
WINDOW_SETTINGS := trap gear gear_trtol30
OPTIONS_trap := option method=trap
OPTIONS_gear := option method=gear
OPTIONS_gear_trtol30 := option method=gear\noption trtol=30

window-second: $(WINDOW_SETTINGS:%=$(BUILD)/window_%/figures.txt)
	@cd $(ROOT) && for setting in gear_trtol30 trap; do \
	  echo "tx_driver: window at tt, $$setting against gear at the default trtol"; \
	  $(PYTHON) -m lattx.measure.agree build/tx_driver/window_gear/figures.txt \
	    build/tx_driver/window_$$setting/figures.txt --within cycles:0 --within min_pulse_pct:1 \
	    --within positive_half_cycles:0 --within negative_half_cycles:0 \
	    || test $$setting != trap || exit 1; \
	done

$(BUILD)/window_%/figures.txt: window.sp $(CORNER) $(NETLIST)/tx_driver.spice
	@test -n "$(OPTIONS_$*)" || { echo "tx_driver: no window setting $*"; exit 1; }
	@rm -rf $(@D) && mkdir -p $(@D)
	@cp $(SPICEINIT) $(@D)/.spiceinit && cp $(CORNER) $(@D)/corner.inc \
	  && cp $(ROOT)/signoff/tx_driver.coil.sp $(@D)/coil.sp \
	  && cp $(NETLIST)/tx_driver.spice $(@D)/cells.spice
	@sed -e 's/^option method=trap$$/$(OPTIONS_$*)/' window.sp > $(@D)/window.sp
	@printf '* Window at tt, %s\n.include corner.inc\n.include coil.sp\n.include cells.spice\n.include window.sp\n.end\n' \
	  $* > $(@D)/run.sp
	@echo "tx_driver: window at tt, $*"
	@cd $(@D) && /usr/bin/time -f 'cpu_s = %U' -o time.txt ngspice -b run.sp > ngspice.log 2>&1 \
	  || { tail -n 5 ngspice.log; exit 1; }
	@cd $(ROOT) && $(PYTHON) -m lattx.measure.burst --data build/tx_driver/window_$*/window.txt \
	  --period 62.5e-9 > build/tx_driver/window_$*/found.txt
	@cat $(@D)/time.txt $(@D)/found.txt > $@
