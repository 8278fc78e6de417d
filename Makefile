# sensorcyclicadc build, tests and sign-off

PYTHON   ?= python3
BUILD    := build
CONFIG   := signoff/sensorcyclicadc.toml
INPUTS   ?= 2
CORNER   ?= tt

RTL      := rtl/sequencer.sv
GATES    := $(BUILD)/rtl/sequencer_gates.sp
TB       := $(BUILD)/rtl/sequencer_tb

.PHONY: all setup rtl layout pytest sequencer-test sequencer-model signoff test convert crossings model-dc flow clean

all: rtl layout

setup:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir numpy pytest

# sequencer as XSPICE gates and flip-flops for the converter benches
rtl: $(GATES)

$(GATES): rtl/sequencer_xspice.ys rtl/xspice_netlist.py $(RTL)
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/rtl/sequencer_xspice.log -s rtl/sequencer_xspice.ys -p "write_json $(BUILD)/rtl/sequencer.json"
	$(PYTHON) rtl/xspice_netlist.py $(BUILD)/rtl/sequencer.json sequencer sequencer_gates $@

$(TB): tests/sequencer/sequencer_tb.sv $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ tests/sequencer/sequencer_tb.sv $(RTL)

sequencer-test: $(TB)
	vvp -n $(TB) | tee $(BUILD)/rtl/sequencer_tb.log
	grep -q '^failures = 0$$' $(BUILD)/rtl/sequencer_tb.log

# sequencer driving the stage model, the bench behind the sequencer rows
sequencer-model:
	SIGNOFF_DIR=$(BUILD)/sequencer benches/sequencer.sh

# drawn blocks, Magic Tcl on the kit's device generators
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := ota cmfb mdac_caps

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the converter's first; each runs whole even
# when one before it fails
CONFIGS  := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest sequencer-test signoff

# one input sequence (1 to 4) on the transistor converter at one corner
convert: setup rtl layout
	signoff sim $(CONFIG) converter --corner $(CORNER) --samples 0 --at slow=0 --at inputs=$(INPUTS)

# the model's codes for the converter rows' DC inputs, from one model run's
# parameters, to set beside the transistor converter's codes (outside CI)
PARAMS   ?= $(BUILD)/signoff/sensorcyclicadc.sim.model/spec/model/tt/model_params.txt
SLOW     ?= 0

model-dc: $(PARAMS)
	mkdir -p $(BUILD)/model
	iverilog -g2012 -o $(BUILD)/model/converter model/adc_model.sv model/converter_tb.sv
	vvp -n $(BUILD)/model/converter +params=$(PARAMS) +slow=$(SLOW) +noiseless +mode=dc \
	    +inputs=tests/cases/converter_dc_inputs.txt +out=$(BUILD)/model/dc_codes.txt
	cat $(BUILD)/model/dc_codes.txt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup layout
	-signoff run crossings/crossings.toml --only spec -j 4
	$(PYTHON) crossings/report.py crossings/crossings.toml $(BUILD)/signoff/crossings/spec/values.csv doc/crossings.md

# sequencer through the stock OpenROAD flow, rebuilt from scratch
flow:
	flow/run.sh

clean:
	rm -rf $(BUILD)
