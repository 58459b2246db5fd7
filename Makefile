# Gumtik build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RAMP_RUN := build/signoff/gumtik.sim.ramp/spec/ramp/tt

.PHONY: all ramp tables rtl test pytest signoff trim-sweep clean

all: doc/transfer_tt.png

# typical ramp and its transfer curve
ramp:
	signoff sim signoff/gumtik.toml ramp --corner tt

doc/transfer_tt.png: ramp
	$(PYTHON) -m gumtik.plot_transfer $(RAMP_RUN)/transfer.csv $@

tables:
	$(PYTHON) sizing/tables.py

rtl: build/rtl/gumtik_cal.vvp build/rtl/gumtik_cal_cosim.vvp

build/rtl/gumtik_cal.vvp: rtl/gumtik_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
	yosys -q -p "read_slang $<; synth -top gumtik_cal; stat"

# The calibrate bench takes 3 votes a bit. Transistors are noiseless in a transient,
# so every settled vote is the same, and 31 votes would cost 6 CPU-minutes a run.
build/rtl/gumtik_cal_cosim.vvp: benches/gumtik_cal_cosim.sv rtl/gumtik_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -P gumtik_cal_cosim.VOTES=3 -o $@ $^

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: rtl
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# trim steps over codes, taps and corners, recorded in doc/trim_sweep.md
trim-sweep:
	$(PYTHON) scripts/trim_sweep.py --report doc/trim_sweep.md
