# Sequencer place and route

The sequencer idac_seq (rtl/idac_seq.sv) is placed and routed here on the kit's 1.2 V standard
cells by the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform. The macro netlist still
takes its sequencer from scripts/synth_seq.tcl. This flow shows that the same RTL closes timing
at both library corners and routes without violations as a block of its own.

`flow/run_flow.sh` runs `make finish` from the Makefile in $FLOW_HOME with config.mk of this
folder. It works in $SIGNOFF_DIR when that is set and in build/flow/ otherwise, and the flow's
results, logs, reports and GDS go to orfs/ below it. Nothing is written under $FLOW_HOME. The
script then reads the flow's own metrics and prints three figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack of the routed design over the slow and fast corners, with RCX parasitics |
| hold_slack_ns | worst hold slack, likewise |
| route_violations | violations left by detailed routing |

The script exits non-zero when a step of the flow fails or a figure cannot be read. The signoff
bench `flow` runs it once, because no ngspice corner bears on it.

## Settings

- constraint.sdc sets a 1 MHz clock on CLK, 5% early and late derates on cells and nets,
  sg13g2_buf_4 drivers on the inputs and 10 fF on each output. Port delays are 200 ns (max) and
  0 ns (min), counted from the mean clock arrival at the registers by at_mean_arrival of the
  signoff SDC helpers.
- PD clears the registers asynchronously and its release passes the two-stage synchroniser, so it
  has no removal check. Its recovery check keeps the 200 ns input budget.
- CORNERS = slow fast, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries,
  so that repair sees both. HOLD_SLACK_MARGIN is 0.1 ns.
- The port delays need the built tree. We therefore set SKIP_CTS_REPAIR_TIMING = 1, and
  post_cts.tcl reads the SDC again after clock tree synthesis, then repairs timing and legalises.
- The Liberty fanout limit of 8 binds the clock tree too, so CTS_CLUSTER_SIZE is 8 and
  CTS_BUF_DISTANCE is 100 um.
- The platform's routing tracks miss the cells' grid. make_tracks.tcl puts Metal1 to Metal5 on a
  0.48 um pitch in x and 0.42 um in y, and fastroute.tcl applies a layer adjustment of 0.3.
- FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only. The decap cells are left out.
- The stock power grid needs a core wider than about 54 um for its TopMetal1 stripes. At 25%
  utilisation the core was 45.6 um wide and pdngen stopped (PDN-0185), so CORE_UTILIZATION is 10.
  The die is 107.8 um square.

## Results

The figures come from the bench `flow` in the clean-clone CI run of commit 74223b9.

| Figure | Value |
|---|---|
| setup_slack_ns | 599.3 |
| hold_slack_ns | 0.097 |
| route_violations | 0 |

The worst setup path in the flow's final report runs from D[5] to CODE[5], so its slack is the
600 ns left between the input and output budgets.
