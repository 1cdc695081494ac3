# rhombus-mark build, tests and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := $(BUILD)/column_cosim.vvp
GDS := $(BUILD)/layout/rm_sa.gds

.PHONY: all cosim layout rules lvs-kit plot datasheet-plots demo test unit logic flow signoff extraction split crossings clean

all: cosim layout

cosim: $(COSIM)

$(COSIM): logic/rm_ctrl.sv bench/column_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -s column_cosim -o $@ $^

# rm_sa drawn from its schematic's sizes, with the matched groups for the rule script
layout: $(GDS)

$(GDS): layout/rm_sa.py cells/rm_sa.spice
	$(KLAYOUT_PYTHON) layout/rm_sa.py

# own measurement of LU.b, the wide-line spacing rules and the matched-group centroids
rules: $(GDS)
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS) --groups $(BUILD)/layout/rm_sa_groups.json --top rm_sa

# the kit's KLayout LVS deck; signoff's own LVS runs Magic and netgen
lvs-kit: $(GDS)
	layout/rm_sa_lvs.sh

plot: $(GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py

# datasheet curves from the last sign-off run of signoff/rhombus_mark.toml
datasheet-plots: cosim
	$(PYTHON) bench/datasheet_plots.py --run $(BUILD)/signoff/rhombus_mark

# enrolment and read-back of two fixed-seed columns at typical, cell by cell
demo: cosim layout
	$(PYTHON) bench/demo.py

unit: cosim
	$(PYTHON) -m pytest -q tests

# the controller's self-checking bench around the model, and its reset test
logic:
	@mkdir -p $(BUILD)/logic
	bash logic/logic_bench.sh > $(BUILD)/logic/figures.txt
	@cat $(BUILD)/logic/figures.txt
	grep -qx 'failures = 0' $(BUILD)/logic/figures.txt
	grep -qx 'reset_unknowns = 0' $(BUILD)/logic/figures.txt

# rm_ctrl through the stock OpenROAD flow
flow:
	bash flow/run_flow.sh $(BUILD)/flow

signoff: cosim layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the drawn amplifier's couplings from its extraction, and every column run folder on that extraction
extraction:
	$(PYTHON) layout/extraction.py --couplings $(BUILD)/signoff/rm_sa/netlists/rm_sa.spice \
		--runs $(BUILD)/signoff/rhombus_mark/spec

test: unit logic rules lvs-kit signoff extraction

# the injected threshold's spread over mismatch, one device group at a time, on the schematic at tt
split:
	signoff sim signoff/rhombus_mark.toml balance --corner tt --samples 2 --schematic -j 2 --out $(BUILD)/split_base
	$(PYTHON) bench/mismatch_split.py $(BUILD)/split_base/spec/balance/tt_sample_1 --seeds 12 -j 8 --work $(BUILD)/split

# every block's shortest bench at the crossings of process, supply and temperature, outside CI
crossings: cosim layout
	$(PYTHON) bench/crossings.py

clean:
	rm -rf $(BUILD)
