PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
export TMPDIR := /tmp

LOGIC := build/logic
ROUTED := build/flow/orfs/results/ihp-sg13g2/column_ctrl/base

.PHONY: all gmid logic layout flow picture curves test signoff demo records records-integration records-linearity records-offset records-offset-spread records-crossing records-core clean

all: gmid logic layout

# GM/ID TABLES
gmid: build/gmid/nmos.csv
build/gmid/nmos.csv: sizing/gmid.py build/requirements.stamp
	$(PYTHON) sizing/gmid.py --out build/gmid

# CONTROLLER
# Yosys synthesises the RTL, the OpenROAD flow places and routes that netlist, and the column
# benches simulate the routed netlist with its clock tree and repair buffers.
logic: $(LOGIC)/column_ctrl.vvp $(LOGIC)/column_ctrl_activity.vvp $(LOGIC)/column_ctrl.gates.sp \
    $(LOGIC)/sg13g2_stdcell_nospecify.v

$(LOGIC)/column_ctrl.synth.v: rtl/column_ctrl.sv synth/column_ctrl.tcl
	mkdir -p $(LOGIC)
	yosys -q -l $(LOGIC)/synth.log -c synth/column_ctrl.tcl

$(LOGIC)/column_ctrl.gates.v $(LOGIC)/column_ctrl.gates.spef &: $(LOGIC)/column_ctrl.synth.v flow/run.sh flow/config.mk \
    flow/column_ctrl.sdc flow/report.tcl flow/tracks.tcl flow/fastroute.tcl flow/figures.py
	env -u SIGNOFF_DIR sh flow/run.sh
	cp $(ROUTED)/6_final.v $(LOGIC)/column_ctrl.gates.v
	cp $(ROUTED)/6_final.spef $(LOGIC)/column_ctrl.gates.spef

$(LOGIC)/column_ctrl.gates.json: $(LOGIC)/column_ctrl.gates.v synth/routed_json.tcl
	yosys -q -c synth/routed_json.tcl

# The order in which spice/column.sp instantiates the controller
CONTROLLER_PORTS := clk rst_n line cmp gain0 gain1 rst_b sel shr shs az xfer cal eq p0 p1 p2 p3 p4 p5 p6 p7 \
    cfu1 cfu2 cfu3 valid ready

$(LOGIC)/column_ctrl.gates.sp: $(LOGIC)/column_ctrl.gates.json synth/gates_to_spice.py Makefile
	$(PYTHON) synth/gates_to_spice.py $< $@ --top column_ctrl \
	    --cells $(CELLS)/spice/sg13g2_stdcell.spice --ports "$(CONTROLLER_PORTS)"

# Icarus can't read the kit's specify blocks, and their delayed nets are only driven there.
$(LOGIC)/sg13g2_stdcell_nospecify.v: $(CELLS)/verilog/sg13g2_stdcell.v
	mkdir -p $(LOGIC)
	sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' $< > $@

COSIM := benches/logic/column_ctrl_cosim.sv $(LOGIC)/column_ctrl.gates.v $(LOGIC)/sg13g2_stdcell_nospecify.v

$(LOGIC)/column_ctrl.vvp: $(COSIM)
	iverilog -g2012 -s column_ctrl_cosim -o $@ $^ $(CELLS)/verilog/sg13g2_udp.v

# The supply bench's copy writes the controller's switching activity for its Liberty power.
$(LOGIC)/column_ctrl_activity.vvp: $(COSIM)
	iverilog -g2012 -DACTIVITY -s column_ctrl_cosim -o $@ $^ $(CELLS)/verilog/sg13g2_udp.v

# PYTHON PACKAGES
# python3 reads the klayout module of the machine's tools, and gdstk and numpy from requirements.txt.
build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LAYOUT
# One gdstk script a drawn block. The amplifier's script draws the cds_amp with its OTA.
LAYOUT := build/layout
DRAWN := sampler cds_amp trim_array
EXTRACTED := build/extracted

layout: $(DRAWN:%=$(LAYOUT)/%.gds) $(DRAWN:%=$(LAYOUT)/%.rules.log) $(EXTRACTED)/cds_amp.merged.spice

$(LAYOUT)/sampler.gds: layout/sampler.py build/requirements.stamp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/sampler.py --out $@

$(LAYOUT)/ota.gds: layout/ota.py layout/sampler.py build/requirements.stamp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/ota.py --out $@

$(LAYOUT)/cds_amp.gds: layout/amplifier.py layout/ota.py layout/sampler.py build/requirements.stamp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/amplifier.py --out $@

$(LAYOUT)/trim_array.gds: layout/trim_array.py layout/sampler.py build/requirements.stamp
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/trim_array.py --out $@

# The rule script's report is kept only when it finds no violation.
$(LAYOUT)/%.rules.log: $(LAYOUT)/%.gds layout/rules.py
	$(PYTHON) layout/rules.py $< > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	cat $@.part
	mv $@.part $@

# EXTRACTED NETLISTS
# Magic writes a MOS instance for each finger. The benches simulate the cds_amp from a netlist
# whose parallel fingers are merged into copies, which cuts a whole-column run by 40%. An empty
# merged takes that netlist out of signoff/cds_amp.toml, so that signoff extract writes Magic's.
$(EXTRACTED)/cds_amp.merged.spice: $(LAYOUT)/cds_amp.gds spice/cds_amp.sp spice/ota.sp layout/merge_fingers.py
	signoff extract signoff/cds_amp.toml -D merged= cds_amp
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED)/cds_amp.spice $@

# OPENROAD FLOW
# make logic runs it once for the netlist that the benches simulate. This target runs it again.
flow: $(LOGIC)/column_ctrl.synth.v
	env -u SIGNOFF_DIR sh flow/run.sh

# Committed, so not part of all
picture: $(DRAWN:%=$(LAYOUT)/%.gds)
	for block in $(DRAWN); do $(PYTHON) layout/picture.py $(LAYOUT)/$$block.gds doc/$${block}_layout.png || exit 1; done

# DATASHEET CURVES
# RUNS is a signoff output folder, of the CI run or of a signoff sim of the same benches.
RUNS ?= build/signoff/column
CURVES ?= doc

# SCHEMATIC_RUNS, when set, is a signoff output folder of the same benches with the core as schematic.
curves: build/requirements.stamp
	$(PYTHON) doc/curves.py $(RUNS) --out $(CURVES)$(if $(SCHEMATIC_RUNS), --schematic $(SCHEMATIC_RUNS))

# CHECKS
test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/column.toml

demo: all
	signoff sim signoff/column.toml line --corner tt

# Runs too long for CI. doc/records.md keeps their results.
records: all records-integration records-linearity records-offset records-crossing records-core
	signoff sim benches/records.toml cal_gates --corner tt --samples 0 --out build/records/cal_gates
	signoff sim benches/records.toml cal_ramp --corner tt --samples 0 --out build/records/cal_ramp

# On the model, with the block parameters of each corner
records-linearity: all
	signoff sim benches/records.toml model_linearity --corner tt,slow_cold,fast_hot --samples 0 -j 3 \
	    --out build/records/model_linearity

# Offset terms from 30 mismatch samples of the blocks, then 1,000 calibrations of the model
records-offset: all
	rm -rf build/records/model_params build/records/model_params_mismatch
	signoff sim benches/records.toml model_params --corner tt --samples 0 --out build/records/model_params
	signoff sim benches/records.toml model_params_mismatch --corner tt --samples 30 -j 6 \
	    --out build/records/model_params_mismatch
	$(PYTHON) model/records.py offset build/records/model_params_mismatch \
	    build/records/model_params/spec/model_params/tt/params.txt --draws 1000 --out build/records/model_offset

# 100 mismatch samples a corner of the offset deck, about 9 CPU seconds a run
records-offset-spread: all
	signoff sim benches/records.toml offset_spread --samples 100 -j 3 --out build/records/offset_spread

# cal with five mismatch samples at ss, 1.08 V, 85 C and slow passives, a corner of its own
records-crossing: all
	signoff sim benches/records_crossing.toml cal --corner slow_low_hot --samples 5 --seed 77 -j 3 \
	    --out build/records/cal_crossing

# The drawn core at the crossings of signoff/crossings.toml
CROSSINGS := slow_low_hot_fast_passives,fast_low_cold,fast_low_hot,fast_high_hot_slow_passives
records-core: all
	signoff sim benches/records_core.toml line cal noise sampler_match half_step trim_binary \
	    --corner $(CROSSINGS) --samples 0 -j 4 --out build/records/core_crossings

records-integration: all
	signoff sim benches/records.toml integration --samples 0 -j 2 --out build/records/integration
	$(PYTHON) benches/integration.py build/records/integration > build/records/integration/summary.txt
	cat build/records/integration/summary.txt

clean:
	rm -rf build
