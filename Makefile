# dantest-uwb-lna build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
override PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/uwb_lna.toml

CELLS := lna_input_stage lna_output_stage lna_bias lna_detector lna_test_mux lna_level_shifter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/logic/lna_test_ctrl.spice

.PHONY: all netlist logic test pytest signoff iip3 calibrate clean

all: netlist logic
	$(PYTHON) scripts/summary.py $(CONFIG)

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file is checked
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

logic: $(LOGIC)

$(LOGIC): rtl/lna_test_ctrl.sv flow/synth.tcl flow/spice_netlist.py
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c flow/synth.tcl
	@test -s $@ || { echo "yosys wrote no netlist"; exit 1; }

test: netlist logic
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist logic
	signoff run $(CONFIG)

iip3: netlist logic
	signoff sim benches/outside_ci.toml twotone --corner tt

# test-pin law constants from the detector bench and one whole-IP testmode run, both at tt
CALIBRATION_RUNS := build/signoff/uwb_lna_extra.sim.detector+testmode/spec
SIM_JOBS ?= 2

calibrate: netlist logic
	signoff sim benches/outside_ci.toml detector testmode --corner tt -j $(SIM_JOBS)
	$(PYTHON) scripts/calibrate_testpin.py \
	  --detector $(CALIBRATION_RUNS)/detector/tt/run.log \
	  --testmode $(CALIBRATION_RUNS)/testmode/tt/testmode_readings.json

clean:
	rm -rf build
