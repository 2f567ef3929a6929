# eurus-bridge: build, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

RTL := rtl/sar_weights_pkg.sv rtl/sar_logic.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
CIRCUITS := $(wildcard analog/*.spice)

.PHONY: all rtl weights test convert signoff crossings clean

all: rtl weights

rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL) cosim/sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ $(KIT_MODELS) $^

# reset weights from a tt simulation of the loaded array; signoff compares them with rtl/
weights: build/weights/sar_weights_pkg.sv

build/weights/sar_weights_pkg.sv: scripts/gen_weights.py benches/weights.sp measure/weights.py $(CIRCUITS)
	mkdir -p $(dir $@)
	$(PYTHON) scripts/gen_weights.py --out $@

test: rtl
	$(PYTHON) -m pytest -q tests

# main job: the eight DC levels through the whole converter at tt
convert: rtl
	signoff sim signoff/sar_adc.toml converter --corner tt

signoff: all
	signoff run signoff/sar_adc.toml

# each block's shortest bench at the corner crossings, outside CI; BLOCKS=comparator reruns one block
BLOCKS ?=
crossings:
	$(PYTHON) scripts/crossings.py $(BLOCKS)

clean:
	rm -rf build
