# Dual-slope column converter: builds and benches

CONFIG  := signoff/dualslope.toml
CORNER  ?= typical
BUILD   := build
RTL     := rtl/clock_gate.sv rtl/column_code.sv rtl/converter_control.sv
IVERILOG_FLAGS := -g2012

BENCHES := codes si_copy si_settle si_hold colmatch power loops startup noise top \
           pixel pixel_hold cascode comparator pcliff

.PHONY: all rtl logic lint test run sweep crossings mismatch model-records $(BENCHES) clean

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

# the real-number column model under its own self-checking bench
$(BUILD)/rtl/column_model_tb.vvp: tb/column_model_tb.sv tb/model_harness.svh model/column_model.sv
	@mkdir -p $(dir $@)
	iverilog $(IVERILOG_FLAGS) -I tb -o $@ $(filter %.sv,$^)

lint:
	verilator --lint-only -Wall --top-module converter_control $(RTL)

# ---- logic benches in Icarus and Verilator, and the OpenROAD flow ----

VERILATOR_FLAGS := --binary --timing --quiet -j 2 -Itb

# self-checking benches of the control in both simulators, and of the column
# model in Icarus; prints the summed failures and unknown outputs
logic: $(BUILD)/rtl/control_tb.vvp $(BUILD)/rtl/refresh_tb.vvp $(BUILD)/rtl/column_model_tb.vvp \
       $(BUILD)/verilator/control_tb/bench $(BUILD)/verilator/refresh_tb/bench
	@python3 scripts/logic_bench.py $^

$(BUILD)/verilator/%/bench: tb/%.sv tb/control_ports.svh $(RTL)
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	verilator $(VERILATOR_FLAGS) --top-module $* --Mdir $(dir $@) -o bench tb/$*.sv $(RTL) >$(dir $@)build.log 2>&1 \
	  || { cat $(dir $@)build.log >&2; exit 1; }

# the control through ORFS on sg13g2_stdcell; prints violations and slack
.PHONY: flow
flow:
	@flow/run.sh

# ---- end of logic and flow ----

# Every simulation of the configuration reads the drawn cells' GDS, so each
# target below that runs one depends on gds as well as on the control.

# one bench at one corner: make codes CORNER=slow_cold
$(BENCHES): rtl gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the whole circuit at typical, with its codes and pixel currents
run: rtl gds
	signoff sim $(CONFIG) top --corner typical

# Longer records, outside CI. Each writes its runs under build/records/.
RECORDS := build/records
SWEEP_SETS := 103.1,128.1,153.1,178.1 111.3,136.3,161.3,186.3 119.7,144.7,169.7,194.7 \
              100.2,133.4,166.6,199.8 150,110,110,150
SWEEP_CORNERS := typical slow_cold fast_hot
.PHONY: $(SWEEP_CORNERS:%=sweep-%)

# sixteen currents over the range, two of them within an LSB of its ends, at
# three corners, and a case that tells the first row after power-up from the
# low end of the range
sweep: $(SWEEP_CORNERS:%=sweep-%)

# The corners share one gds prerequisite, so make -j draws each cell once.
$(SWEEP_CORNERS:%=sweep-%): sweep-%: rtl gds
	@for set in $(SWEEP_SETS); do \
	  set -- $$(echo $$set | tr , ' '); \
	  signoff sim $(CONFIG) codes --corner $* -j 1 \
	    --at i0=$$1 --at i1=$$2 --at i2=$$3 --at i3=$$4 \
	    --out $(RECORDS)/sweep/$*-$$1 || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges
CROSSING_BENCHES := pixel cascode si_copy si_settle pcliff comparator
crossings: rtl gds
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) \
	  --corner slow_cold,ff_hot_low,slow_cold_bcs,fast_hot_wcs --samples 0 \
	  --out $(RECORDS)/crossings

# the model's block runs at the sweep's three corners, and its codes against the sweep's
model-records: rtl gds
	signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 0 -j 2 --out $(RECORDS)/model
	python3 scripts/model_bench.py compare $(RECORDS)/model $(RECORDS)/sweep

# the matching benches with 30 fixed-seed samples at both extreme corners
mismatch: rtl gds
	signoff sim $(CONFIG) colmatch si_copy --corner slow_cold,fast_hot --samples 30 \
	  --out $(RECORDS)/mismatch

test: rtl
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)

# ---- layout ----

LAYOUT_CELLS := col_cascode si_cell toggle comparator
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: gds plots

# IHP's PCells fail when two KLayout processes draw them at once, so make -j
# draws the cells one after another.
.NOTPARALLEL: gds
gds: $(LAYOUT_CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	$(KLAYOUT) -r $<

# The datasheet's plots come from one run of the main configuration, as CI
# makes it: make plots REPORT=<its run folder>
plots: gds
	$(KLAYOUT) -r layout/core_plot.py
	@test -n "$(REPORT)" || { echo "plots: give REPORT, the run folder of signoff/dualslope.toml" >&2; exit 1; }
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 scripts/plots.py $(REPORT)
