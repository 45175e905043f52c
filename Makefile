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
DRAWN := lna_input_stage lna_output_stage
GDS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all netlist logic logic-flow layout extracted layout-png test pytest signoff iip3 iip3-sweep crossings rc-high calibrate ground op-check clean

all: netlist logic layout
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

layout: $(GDS)

# sizes come from the schematic netlist, so a resize only needs make netlist layout
build/gds/%.gds: layout/%.py layout/common.py build/xschem/%.spice
	@mkdir -p build/gds
	@rm -f $@
	@# the kit's PCells write a fixed file name in TMPDIR, so runs side by side each get their own
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r layout/$*.py; status=$$?; rm -rf $$scratch; exit $$status
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# each block bench loads its stage with the other stage as drawn
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml
	@rm -f $@
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "no extracted netlist for $*"; exit 1; }

layout-png: $(GDS)
	$(KLAYOUT) -r scripts/layout_png.py

$(LOGIC): rtl/lna_test_ctrl.sv flow/synth.tcl flow/spice_netlist.py
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -c flow/synth.tcl
	@test -s $@ || { echo "yosys wrote no netlist"; exit 1; }

# the logic through the kit's stock OpenROAD flow as the logic_flow bench runs it, into build/flow,
# then its cells against make logic's
logic-flow: $(LOGIC)
	$(PYTHON) flow/logic_flow.py
	$(PYTHON) flow/logic_compare.py

# The two block runs take seconds of CPU, so they go beside the whole-IP run and print after it.
test: netlist logic layout extracted
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/signoff
	@signoff run signoff/lna_input_stage.toml > build/signoff/lna_input_stage.log 2>&1 & input=$$!; \
	signoff run signoff/lna_output_stage.toml > build/signoff/lna_output_stage.log 2>&1 & output=$$!; \
	echo signoff run $(CONFIG); signoff run $(CONFIG); models=$$?; \
	wait $$input; input=$$?; wait $$output; output=$$?; \
	for name in lna_input_stage lna_output_stage; do \
	  echo; echo signoff run signoff/$$name.toml; cat build/signoff/$$name.log; done; \
	test $$input -eq 0 && test $$output -eq 0 && test $$models -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist logic layout
	signoff run $(CONFIG)

# two-tone IIP3 of the whole IP, one corner of benches/outside_ci.toml (make iip3 CORNER=slow_cold)
CORNER ?= tt
iip3: netlist logic layout
	signoff sim benches/outside_ci.toml twotone --corner $(CORNER) --out build/signoff/iip3_$(CORNER)

# the model's IIP3 from 3.1 to 10.6 GHz, one corner (make iip3-sweep CORNER=slow_cold)
iip3-sweep: netlist logic layout
	signoff sim benches/outside_ci.toml tone_sweep --corner $(CORNER) -j 1 --out build/signoff/iip3_sweep_$(CORNER)

# the crossings that no locked corner covers, each printed with its figures (failures too)
CROSSINGS := fast_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives
crossings: netlist logic layout
	signoff sim benches/outside_ci.toml sparam noise --corner $(CROSSINGS) --out build/signoff/crossings_rf
	signoff sim benches/outside_ci.toml headroom --corner fast_cold,fast_hot_low --out build/signoff/crossings_headroom
	signoff sim benches/outside_ci.toml level_shifter --corner shifter_stress,fast_hot \
	  --out build/signoff/crossings_shifter

# the core's wires at the kit's high-resistance corner, S-parameters and noise at slow_hot and tt
rc-high: netlist logic layout extracted
	for cell in $(DRAWN); do \
	  $(PYTHON) scripts/scale_wires.py build/extracted/$$cell.spice build/extracted_high/$$cell.spice || exit 1; done
	signoff sim benches/rc_high.toml sparam noise --corner slow_hot,tt --out build/signoff/rc_high

# test-pin law constants from the detector bench and one whole-IP testmode run, both at tt
CALIBRATION_RUNS := build/signoff/uwb_lna_extra.sim.detector+testmode/spec
SIM_JOBS ?= 2

calibrate: netlist logic layout
	signoff sim benches/outside_ci.toml detector testmode --corner tt -j $(SIM_JOBS)
	$(PYTHON) scripts/calibrate_testpin.py \
	  --detector $(CALIBRATION_RUNS)/detector/tt/run.log \
	  --testmode $(CALIBRATION_RUNS)/testmode/tt/testmode_readings.json

# S-parameters with the same inductance in the IP's VSS and VCC, at each value and both corners
GROUND_INDUCTANCE := 20p,50p,100p,200p
ground: netlist logic layout
	signoff sim benches/outside_ci.toml ground --corner tt,fast_hot --at lgnd=$(GROUND_INDUCTANCE) \
	  -j $(SIM_JOBS) --out build/signoff/ground

# Whether the whole IP's operating point is found at ten supply and corner settings, with IREF and
# without (doc/attempts/iref_removal.rst); BIAS=FILE swaps in an lna_bias netlist of that record
op-check: netlist logic layout extracted
	signoff sim signoff/uwb_lna.toml headroom --corner fast_hot --out build/op_check_run > build/op_check_run.log 2>&1 \
	  || echo "signoff sim headroom gave no figures at fast_hot (build/op_check_run.log); its deck is used all the same"
	python3 scripts/op_check.py build/op_check_run/spec/headroom/fast_hot $(if $(BIAS),--bias $(BIAS)) \
	  --out build/op_check$(if $(BIAS),_$(basename $(notdir $(BIAS)))) -j $(SIM_JOBS)

clean:
	rm -rf build
