PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop test pytest signoff logic rtl-synth clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Main job: the closed loop on transistors at the typical corner
loop:
	signoff sim signoff/kettle.toml loop --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# A failing or unreadable configuration stops the target; an open one prints its pending rows
signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# The control logic in Icarus around the model, with the reset test
logic:
	signoff sim signoff/kettle.toml logic --corner tt

# Synthesis check of the control logic (no latches, every cell mapped); the netlist stays in build/
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
rtl-synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIBERTY); \
	    read_slang $(wildcard rtl/*.sv) --top ks_logic; synth -top ks_logic -flatten; \
	    select -assert-none t:\$$dlatch t:\$$_DLATCH_*; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	    select -assert-none t:\$$_*; check -assert; stat -liberty $(LIBERTY); \
	    write_verilog -noattr build/synth/ks_logic.v"
	grep -A3 'Chip area' build/synth/yosys.log

clean:
	rm -rf build
