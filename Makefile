# Dual-slope column converter: builds and benches

CONFIG  := signoff/dualslope.toml
CORNER  ?= typical
BUILD   := build
RTL     := rtl/clock_gate.sv rtl/column_code.sv rtl/converter_control.sv
IVERILOG_FLAGS := -g2012

BENCHES := codes si_copy si_settle si_hold colmatch power loops startup noise top \
           pixel pixel_hold cascode comparator

.PHONY: all rtl logic lint test run $(BENCHES) clean

all: rtl

# control for d_cosim
rtl: $(BUILD)/rtl/cosim.vvp

$(BUILD)/rtl/cosim.vvp: benches/cosim/cosim_top.sv $(RTL)
	@mkdir -p $(dir $@)
	iverilog $(IVERILOG_FLAGS) -I tb -o $@ $(filter %.sv,$^)

$(BUILD)/rtl/control_tb.vvp: tb/control_tb.sv tb/control_ports.svh $(RTL)
	@mkdir -p $(dir $@)
	iverilog $(IVERILOG_FLAGS) -I tb -o $@ $(filter %.sv,$^)

$(BUILD)/rtl/refresh_tb.vvp: tb/refresh_tb.sv tb/control_ports.svh $(RTL)
	@mkdir -p $(dir $@)
	iverilog $(IVERILOG_FLAGS) -I tb -o $@ $(filter %.sv,$^)

lint:
	verilator --lint-only -Wall --top-module converter_control $(RTL)

# self-checking logic benches; prints failures and unknown outputs
logic: $(BUILD)/rtl/control_tb.vvp $(BUILD)/rtl/refresh_tb.vvp
	@python3 scripts/logic_bench.py $^

# one bench at one corner: make codes CORNER=slow_cold
$(BENCHES): rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole circuit at typical, with its codes and pixel currents
run: rtl
	signoff sim $(CONFIG) top --corner typical

test: rtl
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
