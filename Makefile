PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup loop test pytest model-check signoff crossings powerup handover track-dependence model-fit logic rtl-synth flow logic-layout-plot phase-noise-plot clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Main job: the closed loop on transistors at the typical corner
loop:
	signoff sim signoff/kettle.toml loop --corner tt

test: pytest model-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# At tt, ss and ff (seconds): the drawn filter's loop bandwidth and phase margin in the committed corner model,
# over every band in use, against the specification's limits, and the committed model still fitting the
# filter as drawn
model-check:
	signoff sim benches/model_check.toml model_check --corner tt,ss,ff --samples 0

# A failing or unreadable configuration stops the target; an open one prints its pending rows. On a failure
# signoff's own fail and error lines are printed again, cut short, so that the end of a long log shows them:
# those marked open (on the pending list) first, the others last.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    { signoff run $$config; echo $$? > build/signoff-status; } 2>&1 | tee build/signoff-run.log; \
	    if [ "$$(cat build/signoff-status)" != 0 ]; then \
	        echo "== signoff's fail and error lines of $$config again (its verdict is the line above them)"; \
	        lines=$$(grep -E '^ +(fail|error) ' build/signoff-run.log | grep -F '[open:' | cut -c1-300; \
	                 grep -E '^ +(fail|error) ' build/signoff-run.log | grep -vF '[open:' | cut -c1-300); \
	        if [ -n "$$lines" ]; then echo "$$lines"; else echo "(none)"; fi; \
	        exit 1; \
	    fi; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# Gate stress at power-up at the supply and temperature ends the sign-off corners do not pair
powerup:
	signoff sim benches/powerup.toml powerup --corner ff_hot_hi,tt_cold_hi --samples 0

# The sequencer's hand-over on the whole loop on transistors: the VCO steady with SSEN low, then SSEN, FLLEN and
# DZSEL rise and PRESET falls at one reference edge; about an hour a corner, the corners side by side
handover:
	signoff sim benches/handover.toml handover --corner tt,ss,ff --samples 0

# Each block's shortest bench once at each crossing of the ranges; recorded in doc/crossings.md
CROSSINGS := ss_cold ff_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := vco pfd sspd pump
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$corner-$$bench > build/crossings/$$corner-$$bench.log 2>&1 \
	        && grep -E "^(row |$$bench $$corner: )" build/crossings/$$corner-$$bench.log \
	        || echo "FAILED: see build/crossings/$$corner-$$bench.log"; \
	done; done

# Fitted loop parameters from the last model bench run at each corner, for the logic bench
FIT_CORNERS ?= tt ss ff
FIT_RUNS := build/signoff/kettle.sim.model/spec/model
model-fit:
	@for corner in $(FIT_CORNERS); do \
	    fit=$(FIT_RUNS)/$$corner/fit.json; \
	    test -f $$fit || { echo "no $$fit: run signoff sim signoff/kettle.toml model --corner $$corner"; exit 1; }; \
	    $(PYTHON) -c "import sys; from model.params import LoopParams; p = LoopParams.from_json(sys.argv[1]); \
	        p.generated_by = 'model bench at ' + sys.argv[2] + ' (signoff sim, commit ' + sys.argv[3] + '), copied by make model-fit'; \
	        p.to_json(sys.argv[4])" $$fit $$corner $$(git rev-parse --short HEAD) model/corners/$$corner.json || exit 1; \
	    echo "model/corners/$$corner.json from $$fit"; \
	done

# The control logic in Icarus around the model, with the reset test
logic:
	signoff sim signoff/kettle.toml logic --corner tt

# Synthesis check of the control logic (no latches, every cell mapped); the netlist stays in build/
# read_slang turns a latch written in always_comb into a logic loop, which check -assert reports.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
rtl-synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_liberty -lib $(LIBERTY); \
	    read_slang $(wildcard rtl/*.sv) --top ks_logic; synth -top ks_logic -flatten; \
	    check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	    select -assert-none t:\$$_*; check -assert; stat -liberty $(LIBERTY); \
	    write_verilog -noattr build/synth/ks_logic.v"
	grep -A3 'Chip area' build/synth/yosys.log

# The control logic through the stock OpenROAD flow (sky130hd, slow and fast Liberty) in build/flow,
# then its figures from the flow's reports (benches/flow.py)
flow:
	flow/run.sh build/flow
	$(PYTHON) -m benches.flow --read build/flow

# doc/logic_layout.png, a small copy of the final layout picture of the last `make flow`
logic-layout-plot:
	$(PYTHON) doc/plot_logic_layout.py build/flow

# Phase noise by source at ss: the noise bench at the lock point of model/corners/ss.json, then the plot
phase-noise-plot:
	signoff sim benches/noise.toml noise --corner ss --samples 0 --out build/noise-ss
	$(PYTHON) doc/plot_phase_noise.py build/noise-ss/spec/noise/ss/noise_sources.json model/corners/ss.json \
	    doc/phase_noise_ss.png

clean:
	rm -rf build

# The sspd bench at tt with the samplers' track (the reference's low half) at 0.73 and 1.35 times; recorded in the README
TRACK_SCALES := 0.73 1.35
track-dependence:
	@mkdir -p build/track
	@for scale in $(TRACK_SCALES); do \
	    echo "== track x$$scale"; \
	    KETTLE_TRACK_SCALE=$$scale signoff sim signoff/kettle.toml sspd --corner tt --samples 0 \
	        --out build/track/x$$scale > build/track/x$$scale.log 2>&1 \
	        && grep -E "static_error_signed_ps|track_ps|t_ap_ps|kss_ua_per_rad" build/track/x$$scale.log \
	        || echo "FAILED: see build/track/x$$scale.log"; \
	done
