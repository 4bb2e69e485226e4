# ---------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets
# ---------------------------------------------------------------------------
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3
CORNER    ?= tt

LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL       := rtl/clock_gate.sv rtl/ctrl.sv
BUILD     := build/ctrl

export PDK_ROOT FLOW_HOME

.PHONY: all test converter signoff check stuck-hi clean

all: $(BUILD)/ctrl.cdl $(BUILD)/ctrl_cosim.vvp

# controller gate netlist, written as kit cells
$(BUILD)/ctrl.v: $(RTL) flow/synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) OUT=$@ yosys -c flow/synth.tcl > $(BUILD)/synth.log

$(BUILD)/ctrl.cdl: $(BUILD)/ctrl.v flow/write_cdl.tcl
	LIBERTY=$(LIBERTY) NETLIST=$< OUT=$@ openroad -no_init -exit flow/write_cdl.tcl > $(BUILD)/cdl.log

# controller for co-simulation in the converter testbench
$(BUILD)/ctrl_cosim.vvp: $(RTL) benches/ctrl_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ benches/ctrl_cosim.sv $(RTL)

test: all
	$(PYTHON) -m pytest -q tests

# one corner of the converter, figures printed
converter: all
	signoff sim signoff/osstegdrive.toml converter --corner $(CORNER)

# every configuration in signoff/, whole
signoff: all
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	done

check: test signoff

# one-off run outside CI: the converter with the rail comparator's latch held
# high, which the testbench must fail
stuck-hi: all
	rm -rf build/stuck_hi
	git clone -q . build/stuck_hi
	cd build/stuck_hi && patch -p1 < tests/cases/r1_hi_stuck_high.patch
	mkdir -p build/stuck_hi/build && cp -r $(BUILD) build/stuck_hi/build/
	cd build/stuck_hi && signoff sim signoff/osstegdrive.toml converter --corner tt --at vsto=1.0

clean:
	rm -rf build
