PYTHON ?= python3
SIGNOFF ?= signoff

SEQ_NETLIST = build/idac_seq.spice
COSIM = build/idac_seq_cosim
PYTHON_EXE ?= python3
LAYOUTS = build/gds/idac_core.gds build/gds/idac_out.gds
MODEL = build/idac.osdi

.PHONY: all test pytest rules signoff array wells crossings pictures model_records datasheet clean

all: $(SEQ_NETLIST) $(COSIM) $(LAYOUTS) $(MODEL)

$(SEQ_NETLIST): rtl/idac_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl

# The transient testbenches run the sequencer's RTL in Icarus through ngspice's d_cosim.
$(COSIM): bench/idac_seq_cosim.sv rtl/idac_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ -s idac_seq_cosim $^

# Verilog-A model of idac_analog
$(MODEL): model/idac.va
	@mkdir -p build
	openvaf $< -o $@

# Layouts of the drawn blocks, from the kit's PCells
build/gds/%.gds: scripts/layout_%.py scripts/layout_kit.py
	$(PYTHON_EXE) $<

# The array netlist is committed; this target writes it again after a change to the generator.
array:
	$(PYTHON) scripts/gen_array.py netlist/idac_array.spice

pytest: $(LAYOUTS)
	$(PYTHON) -m pytest -q tests

# N-well junctions of the drawn blocks for the testbenches, committed
wells: $(LAYOUTS)
	$(PYTHON_EXE) scripts/well_junctions.py

# Layout pictures for the documents, committed
pictures: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(PYTHON_EXE) scripts/plot_layout.py $$(basename $$gds .gds) || exit 1; done

# Our own measure of LU.b and the wide-metal spacing rules on every drawn block
rules: $(LAYOUTS)
	for gds in $(LAYOUTS); do $(PYTHON_EXE) scripts/check_layout_rules.py $$gds $$(basename $$gds .gds) || exit 1; done

# The open items first (signoff prints only the rows it owns), then the drawn blocks on their
# own, then the macro
signoff: all
	cat signoff/pending
	$(SIGNOFF) run signoff/idac_core.toml
	$(SIGNOFF) run signoff/idac_out.toml
	$(SIGNOFF) run signoff/idac.toml

test: pytest rules signoff

# Each block's shortest bench at the crossings of the ranges, four runs at a time; the logs go to
# build/crossings and the results to doc/crossings.md by hand.
CROSSING_CORNERS = slow_cold_high fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES = transfer stability function wakeup startup idd
crossings: all
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "$$bench $$corner"; done; done | xargs -P 4 -n 2 sh -c \
	  '$(SIGNOFF) sim crossings/idac_crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; tail -n 20 build/crossings/$$0_$$1.log'

# Datasheet plots from the spec folder of a signoff run of signoff/idac.toml, committed
SPEC_RUN ?= build/signoff/idac/spec
datasheet:
	$(PYTHON) scripts/plot_datasheet.py $(SPEC_RUN)

# Every code on the model at three scale currents and temperatures, each fitted from the blocks;
# too long for CI, so the results are committed in doc/model_records.md
model_records: $(MODEL) $(LAYOUTS)
	$(SIGNOFF) sim signoff/idac.toml model --corner tt --out build/model_records
	SPICE_USERINIT_DIR=$(CURDIR)/build/model_records/spice $(PYTHON) model/records.py build/model_records/spec/model/tt doc/model_records.md

clean:
	rm -rf build
