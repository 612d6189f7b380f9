# lattx build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

PYTHON ?= /usr/bin/python3
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX := build/kpex-venv/bin/kpex
PEX_MODE ?= CC
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# rules and names of the transistor-level cells in cells.CIRCUITS
include build/circuits.mk

CELLS := hv_nmos_row_2 hv_nmos_row_16 hv_pmos_row_2 hv_pmos_row_16 \
         lv_nmos_row_2 lv_nmos_row_16 lv_pmos_row_2 lv_pmos_row_16 \
         output_leg_quarter output_leg_full tapered_chain_3 tapered_chain_5 \
         group_driver_1 group_driver_2 group_driver_4 group_driver_8 buffer_tree segment_unit_quarter segment_unit_full \
         substrate_tap_row_4 substrate_tap_row_32 well_tap_row_4 well_tap_row_32 \
         substrate_guard_ring_10x10 substrate_guard_ring_60x30 \
         nwell_guard_ring_10x10 nwell_guard_ring_60x30 \
         $(CIRCUIT_CELLS)
SOURCES := $(wildcard lattx/*.py lattx/primitives/*.py lattx/tables/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/tx_driver.spice

.PHONY: all layout netlists pex merged second check test rings rules signoff crosscheck window-second study budget clean

all: layout netlists

layout: build/gds/.stamp

# Generate every layout in one KLayout run. The kit's PCell library writes fixed file
# names into the temporary folder, so each build keeps its own to avoid a race with
# another build on the machine.
build/gds/.stamp: $(SOURCES)
	@mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r lattx/generate.py -rd out=build/gds
	@touch $@

netlists: $(NETLISTS)

# netlist one schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# the units netlist their legs as subcircuits
build/netlist/segment_unit_%.spice: xschem/output_leg_%.sch xschem/output_leg_%.sym

# write the stage schematics and symbols from the generator's sizes
VIEW_SOURCES := lattx/schematic.py lattx/cells.py lattx/tables/stages.py lattx/primitives/logic.py
xschem/tapered_chain_%.sch xschem/tapered_chain_%.sym: $(VIEW_SOURCES) lattx/primitives/chain.py
	$(PYTHON) lattx/schematic.py tapered_chain_$*

xschem/group_driver_%.sch xschem/group_driver_%.sym: $(VIEW_SOURCES)
	$(PYTHON) lattx/schematic.py group_driver_$*

xschem/buffer_tree.sch xschem/buffer_tree.sym &: $(VIEW_SOURCES)
	$(PYTHON) lattx/schematic.py buffer_tree

xschem/segment_unit_%.sch xschem/segment_unit_%.sym: $(VIEW_SOURCES) xschem/output_leg_%.sym
	$(PYTHON) lattx/schematic.py segment_unit_$*

# the driver's top sheet places the symbols of its parts, and its netlist holds their sheets
DRIVER_PARTS := enable_retimer level_shifter_4x level_shifter_4x_high level_shifter_unit \
                buffer_tree group_driver_1 group_driver_2 group_driver_4 group_driver_8 \
                segment_unit_full output_leg_full
xschem/tx_driver.sch xschem/tx_driver.sym &: $(VIEW_SOURCES) lattx/driver/tx_driver.py \
                                            $(DRIVER_PARTS:%=xschem/%.sym)
	$(PYTHON) lattx/schematic.py tx_driver

build/netlist/tx_driver.spice: $(DRIVER_PARTS:%=xschem/%.sch) $(DRIVER_PARTS:%=xschem/%.sym)

# each transistor-level cell's views follow its device table
build/circuits.mk: lattx/cells.py lattx/schematic.py
	@mkdir -p build
	$(PYTHON) lattx/schematic.py --rules > $@

# klayout-pex, installed by .ci/run
$(KPEX):
	@echo "pex: $(KPEX) is missing; install klayout-pex into build/kpex-venv as .ci/run does"
	@exit 1

pex: build/pex/output_leg_full.extractor

# Extract the full leg with the 2.5D engine. The RC mode did not finish within 37 CPU-minutes
# on this cell, so capacitance only is the default; PEX_MODE=RC adds the wire resistance.
build/pex/output_leg_full.extractor: build/gds/.stamp build/netlist/output_leg_full.spice \
                                     requirements-pex.txt | $(KPEX)
	rm -rf build/pex/output_leg_full build/pex/output_leg_full.spice $@
	@mkdir -p build/pex
	$(KPEX) extract --pdk $(PDK) --2.5D --mode $(PEX_MODE) --threads 1 \
	  --gds build/gds/output_leg_full.gds --schematic build/netlist/output_leg_full.spice \
	  --cell output_leg_full --out-dir build/pex/output_leg_full \
	  --out-netlist build/pex/output_leg_full.spice \
	  || { echo "pex: klayout-pex failed on output_leg_full"; exit 1; }
	@test -s build/pex/output_leg_full.spice \
	  || { echo "pex: klayout-pex wrote no netlist for output_leg_full"; exit 1; }
	echo "klayout-pex $$($(KPEX) --version | cut -d' ' -f2), 2.5D engine, $(PEX_MODE)" > $@

# Extract with capacitance only through signoff (Magic) and merge the parallel devices, for the
# driver and the budget probes. klayout-pex 0.6.12 cannot serve here: its LVS runs with device
# combination off, and with combination on it found no rppd in segment_unit_full.
MERGED_CELLS := segment_unit_full group_driver_1 group_driver_2 group_driver_4 group_driver_8 \
                buffer_tree enable_retimer level_shifter_4x level_shifter_4x_high

merged: $(MERGED_CELLS:%=build/merged/%.spice)
	signoff run benches/merged.toml --only pex

build/merged/%.spice: build/gds/.stamp build/netlist/%.spice benches/c_only.toml lattx/merge.py
	@mkdir -p build/merged
	signoff extract benches/c_only.toml $*
	mv build/extracted/$*.spice build/merged/$*.finger.spice
	$(PYTHON) -m lattx.merge build/merged/$*.finger.spice $@
	echo "Magic $$(magic --version | head -n 1) through signoff extract, capacitance only, parallel devices merged by lattx.merge" \
	  > build/merged/$*.extractor

check: test rings rules second signoff crosscheck

test: all merged
	$(PYTHON) -m pytest -q tests

# the project's guard-ring check on every ring cell
rings: layout
	$(PYTHON) -m lattx.checks.guard_ring lattx/checks/rings.toml

# the project's check of the wide-line and latch-up rules the kit's deck misses, on every cell
rules: layout
	$(PYTHON) -m lattx.checks.kit_rules build/gds

# every configuration, run whole; the verdict is signoff's
signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/tx_driver.toml

study:
	$(MAKE) -C benches/study -j2

clean:
	rm -rf build

# the group bench on the per-finger and the merged netlists, at tt and ss_cold
second: merged
	$(MAKE) -C benches/budget second

budget: all merged
	$(MAKE) -C benches/budget

# hand calculations and second simulations of the driver's figures, against the last
# sign-off runs
crosscheck: all
	$(MAKE) -C benches/tx_driver check

# the window at tt with its own solver settings against gear at the default trtol
window-second: all
	$(MAKE) -C benches/tx_driver window-second
