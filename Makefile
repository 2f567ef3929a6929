# eurus-bridge: build, tests and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

RTL := rtl/sar_weights_pkg.sv rtl/sar_logic.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
CIRCUITS := $(wildcard analog/*.spice)
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: all rtl model logic weights layout extract png test convert power_rate signoff datasheet crossings clean flow

all: rtl model layout weights flow

rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL) cosim/sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ $(KIT_MODELS) $^

# the real-number model with the RTL in the loop, for the model bench
MODEL_SOURCES := model/sar_analog_model.sv model/sar_model_tb.sv

model: build/model/sar_model

build/model/sar_model: $(RTL) $(MODEL_SOURCES)
	mkdir -p $(dir $@)
	verilator --binary --timing -DFUNCTIONAL -DUNIT_DELAY= -Wno-fatal -Wno-lint -Wno-style \
		--top-module sar_model_tb --Mdir build/model/obj -o ../sar_model $(KIT_MODELS) $^ > build/model/verilator.log
	test -x $@

# the logic's reset test and its bench around the real-number model
logic:
	$(PYTHON) scripts/logic_sim.py reset
	$(PYTHON) scripts/logic_sim.py model

# reset weights from a tt simulation of the loaded array, with every drawn block as extracted;
# signoff compares them with rtl/
BLOCKS := sar_cdac sar_comparator sar_bootstrap sar_dac_driver sar_range_driver
BLOCK_NETLISTS := $(foreach block,$(BLOCKS),$(if $(filter $(block),$(DRAWN)),build/extracted/$(block).spice,analog/$(block).spice))

weights: build/weights/sar_weights_pkg.sv

build/weights/sar_weights_pkg.sv: scripts/gen_weights.py benches/weights.sp measure/weights.py model/blocks.py \
		$(CIRCUITS) $(BLOCK_NETLISTS)
	mkdir -p $(dir $@)
	$(PYTHON) scripts/gen_weights.py --cells $(BLOCK_NETLISTS) --out $@

# the drawn blocks, each from its Magic script; magic gets no stdin so that a script error ends the run
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl $(wildcard layout/common/*.tcl)
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
		< /dev/null > build/layout/$*.log 2>&1
	test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# capacitance-only extraction of each drawn block, as the converter benches simulate it
extract: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds analog/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	test -s $@

# the logic routed by the stock ORFS flow, which the logic_flow and power benches read
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
ROUTED := build/flow/results/sky130hd/sar_logic/base/6_final.odb

flow: $(ROUTED)

$(ROUTED): $(RTL) flow/config.mk flow/sar_logic.sdc scripts/flow.sh
	scripts/flow.sh

png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@

test: rtl
	$(PYTHON) -m pytest -q tests

# main job: the eight DC levels through the whole converter at tt
convert: rtl layout
	signoff sim signoff/sar_adc.toml converter --corner tt

# power with cnv pulsed every 40 clocks (100 kS/s) on transistors at tt, outside CI, against the
# line computed from the idle power and energy that a power run at tt printed (POWER_LOG)
POWER_LOG ?= build/signoff/sar_adc/spec/power/tt/post.log
RATE_CONFIG := build/power_rate/sar_adc_rate.toml
RATE_LOG := build/signoff/sar_adc_rate.sim.power_rate/spec/power_rate/tt/post.log

power_rate: rtl layout flow
	test -s $(POWER_LOG) || { echo "no power run at tt in $(POWER_LOG); set POWER_LOG"; exit 1; }
	mkdir -p $(dir $(RATE_CONFIG))
	{ echo 'name = "sar_adc_rate"'; cat signoff/sar_adc.toml; \
	  printf '\n[[bench]]\nname = "power_rate"\ndeck = "benches/power_rate.sp"\npost = "python3 -m measure.power rate"\nminutes = 40\n'; \
	} > $(RATE_CONFIG)
	signoff sim $(RATE_CONFIG) power_rate --corner tt
	$(PYTHON) -m measure.power line $(POWER_LOG) $(RATE_LOG)

signoff: all
	signoff run signoff/sar_adc.toml
	for config in $(DRAWN); do signoff run signoff/$$config.toml || exit 1; done

# the datasheet, its curves and the layout pictures, read from finished runs of every configuration
# (make signoff); DATASHEET_RUNS="--adc FOLDER --comparator FOLDER" and the like reads other folders
DATASHEET_RUNS ?=
datasheet: model png
	$(PYTHON) scripts/plots.py $(DATASHEET_RUNS)
	$(PYTHON) scripts/datasheet.py $(DATASHEET_RUNS)

# each block's shortest bench at the corner crossings, outside CI; BLOCKS=comparator reruns one block
BLOCKS ?=
crossings:
	$(PYTHON) scripts/crossings.py $(BLOCKS)

clean:
	rm -rf build
