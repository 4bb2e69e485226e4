# ---------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets
# ---------------------------------------------------------------------------
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3
CORNER    ?= tt
STARTUP_VSTO ?= 0.8 1.0 1.4

LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL       := rtl/clock_gate.sv rtl/ctrl.sv
BUILD     := build/ctrl
DRAWN     := power_stage drivers cmp_zcs cmp_out divider
GDS       := $(DRAWN:%=build/gds/%.gds)
MERGED    := $(DRAWN:%=build/merged/%.spice)

CROSSINGS        := ss_hot ff_cold_low ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := power_stage drivers cmp_out cmp_zcs cmp_zcs_range divider oneshot

export PDK_ROOT FLOW_HOME

.PHONY: all layout pictures model-pictures test converter logic flow signoff check stuck-hi crossings startup clean

all: $(BUILD)/ctrl.cdl build/cells/kit_cells.spice $(BUILD)/ctrl_cosim.vvp $(MERGED)

# drawn blocks, one script each
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/primitives.py
	$(PYTHON) layout/$*.py build/gds

# layout pictures for the documents
pictures: $(GDS)
	for cell in $(DRAWN); do $(PYTHON) doc/plot_layout.py build/gds/$$cell.gds doc/layout_$$cell.png; done

# extracted netlists, capacitance only, parallel fingers merged
build/merged/%.spice: build/gds/%.gds circuits/%.spice signoff/%.toml flow/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log
	$(PYTHON) flow/merge_fingers.py build/extracted/$*.spice $@

# the drivers' configuration loads the merged power stage
build/merged/drivers.spice: build/merged/power_stage.spice

# controller gate netlist, written as kit cells
$(BUILD)/ctrl.v: $(RTL) flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$@ yosys -c flow/synth.tcl > $(BUILD)/synth.log

$(BUILD)/ctrl.cdl: $(BUILD)/ctrl.v flow/write_cdl.tcl
	LIBERTY=$(LIBERTY) NETLIST=$< OUT=$@ openroad -no_init -exit flow/write_cdl.tcl > $(BUILD)/cdl.log

# the gate netlist's kit cells, and the buffers of the logic run's bench,
# extracted from the kit's layouts for the logic supply power
build/cells/kit_cells.spice: $(BUILD)/ctrl.cdl flow/kit_cells.py flow/extract_cells.tcl
	$(PYTHON) flow/kit_cells.py $< $@ sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__buf_2 > build/cells.log

# controller for co-simulation in the converter testbench
$(BUILD)/ctrl_cosim.vvp: $(RTL) benches/ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ benches/ctrl_cosim.sv $(RTL)

# controller testbench and reset test in Icarus
logic:
	benches/logic.sh

# controller through the stock OpenROAD flow, routed into build/flow
flow:
	flow/run.sh build/flow

# model curves for the documents, from the model testbench at typical
model-pictures: all
	signoff sim signoff/osstegdrive.toml model --corner tt
	$(PYTHON) doc/plot_model.py build/signoff/osstegdrive.sim.model/spec/model/tt/parameters.json doc

test: all
	$(PYTHON) -m pytest -q tests

# one corner of the converter, figures printed
converter: all
	signoff sim signoff/osstegdrive.toml converter --corner $(CORNER)

# every configuration in signoff/, whole and side by side, each log printed
# once its run ends
SIGNOFF_CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
.PHONY: $(SIGNOFF_CONFIGS:%=signoff-%)

signoff: all
	$(MAKE) -k -j$(words $(SIGNOFF_CONFIGS)) $(SIGNOFF_CONFIGS:%=signoff-%)

$(SIGNOFF_CONFIGS:%=signoff-%): signoff-%:
	mkdir -p build/logs
	signoff run signoff/$*.toml > build/logs/signoff-$*.log 2>&1; status=$$?; \
	    cat build/logs/signoff-$*.log; exit $$status

check: test signoff

# one-off run outside CI: the converter with the rail comparator's latch held
# high, which the testbench must fail
stuck-hi: all
	rm -rf build/stuck_hi
	git clone -q . build/stuck_hi
	cd build/stuck_hi && patch -p1 < tests/cases/r1_hi_stuck_high.patch
	mkdir -p build/stuck_hi/build && cp -r $(BUILD) build/cells build/stuck_hi/build/
	cd build/stuck_hi && signoff sim signoff/osstegdrive.toml converter --corner tt --at vsto=1.0

# one-off runs outside CI: each block testbench at the range crossings,
# tabulated in doc/crossings.rst
crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) -j4 $(CROSSING_BENCHES:%=crossing-%)
	$(PYTHON) doc/crossings.py build/crossings doc/crossings.rst \
	    "make crossings at commit $$(git rev-parse --short HEAD) on $$(date +%F)"

crossing-%:
	for corner in $(CROSSINGS); do \
	    rm -f build/signoff/crossings.sim.$*/spec/table.md; \
	    signoff sim benches/crossings.toml $* --corner $$corner --samples 0 \
	        > build/crossings/$$corner.$*.log 2>&1; \
	    cp build/signoff/crossings.sim.$*/spec/table.md build/crossings/$$corner.$*.md || true; \
	done

# one-off runs outside CI: the first ten packets after each release from
# reset, at each storage voltage, recorded in doc/startup.rst
startup: all
	mkdir -p build/startup
	rm -rf build/startup/$(CORNER).*
	status=0; \
	for vsto in $(STARTUP_VSTO); do \
	    signoff sim benches/startup.toml startup --corner $(CORNER) --at vsto=$$vsto \
	        --out build/signoff/startup.$(CORNER) > build/startup/$(CORNER).$$vsto.log 2>&1 || status=1; \
	    cp -r build/signoff/startup.$(CORNER)/spec/startup build/startup/$(CORNER).$$vsto || status=1; \
	done; \
	grep -h "^startup\|^row" build/startup/$(CORNER).*.log; \
	exit $$status

clean:
	rm -rf build
