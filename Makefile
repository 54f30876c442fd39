PYTHON ?= python3
SIGNOFF ?= signoff

SEQ_NETLIST = build/idac_seq.spice
LOOPBREAK = build/idac_core_loopbreak.spice

.PHONY: all test pytest signoff array clean

all: $(SEQ_NETLIST) $(LOOPBREAK)

$(SEQ_NETLIST): rtl/idac_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl

$(LOOPBREAK): netlist/idac_core.spice scripts/loopbreak.py
	$(PYTHON) scripts/loopbreak.py $< $@

# The array netlist is committed; this target writes it again after a change to the generator.
array:
	$(PYTHON) scripts/gen_array.py netlist/idac_array.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/idac.toml

test: pytest signoff

clean:
	rm -rf build
