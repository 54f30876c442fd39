PYTHON ?= python3
SIGNOFF ?= signoff

SEQ_NETLIST = build/idac_seq.spice
COSIM = build/idac_seq_cosim
PYTHON_EXE ?= python3
LAYOUTS = build/gds/idac_core.gds build/gds/idac_out.gds

.PHONY: all test pytest rules signoff array crossings pictures clean

all: $(SEQ_NETLIST) $(COSIM) $(LAYOUTS)

$(SEQ_NETLIST): rtl/idac_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl

# The transient testbenches run the sequencer's RTL in Icarus through ngspice's d_cosim.
$(COSIM): bench/idac_seq_cosim.sv rtl/idac_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s idac_seq_cosim $^

# Layouts of the drawn blocks, from the kit's PCells
build/gds/%.gds: scripts/layout_%.py scripts/layout_kit.py
	$(PYTHON_EXE) $<

# The array netlist is committed; this target writes it again after a change to the generator.
array:
	$(PYTHON) scripts/gen_array.py netlist/idac_array.spice

pytest:
	$(PYTHON) -m pytest -q tests

# Layout pictures for the documents, committed
pictures: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(PYTHON_EXE) scripts/plot_layout.py $$(basename $$gds .gds) || exit 1; done

# Our own measure of LU.b and the wide-metal spacing rules on every drawn block
rules: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(PYTHON_EXE) scripts/check_layout_rules.py $$gds $$(basename $$gds .gds) || exit 1; done

# The drawn blocks on their own, then the macro
signoff: all
	$(SIGNOFF) run signoff/idac_core.toml
	$(SIGNOFF) run signoff/idac_out.toml
	$(SIGNOFF) run signoff/idac.toml

test: pytest rules signoff

# Each block's shortest bench at the crossings of the ranges, four runs at a time; the logs go to
# build/crossings and the results to doc/crossings.md by hand.
CROSSING_CORNERS = slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES = transfer stability function
crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "$$bench $$corner"; done; done | xargs -P 4 -n 2 sh -c \
	  '$(SIGNOFF) sim crossings/idac_crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; tail -n 20 build/crossings/$$0_$$1.log'

clean:
	rm -rf build
