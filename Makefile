# rhombus-mark build, tests and sign-off

PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := $(BUILD)/column_cosim.vvp

.PHONY: all cosim demo test unit logic signoff clean

all: cosim

cosim: $(COSIM)

$(COSIM): logic/rm_ctrl.sv bench/column_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -s column_cosim -o $@ $^

# one enrolment and read-back of a fixed-seed column at typical
demo: cosim
	signoff sim signoff/rhombus_mark.toml column --corner tt

unit: cosim
	$(PYTHON) -m pytest -q tests

logic: $(BUILD)/tb_rm_ctrl.vvp
	vvp -n $<

$(BUILD)/tb_rm_ctrl.vvp: logic/rm_ctrl.sv logic/tb_rm_ctrl.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -s tb_rm_ctrl -o $@ $^

signoff: cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit logic signoff

clean:
	rm -rf $(BUILD)
