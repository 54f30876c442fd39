Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each finding
below was worked as a concrete case at its worst corner. The table gives the failing case, its
severity, the fix that is now in the design, and the testbench or run that covers it. A run
named here exists in the repository; a finding whose cover belongs to a later release says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 63 then 62 (or 0 then 1) at tt and ss. With no current in the I5 branch, Q, I5A and
       O6 are held by leakage, and one unit takes 50 to 80 us to pull Q down, so OUT stays
       1 LSB off for the whole dwell.
     - high
     - Standing units on each side of the array and a scale mirror that restores the full scale:
       4.5 units and 7:8 until release 0.3, 18 units and 7:11 (99 units, I3 = 99 u) from release
       0.4. The sequencer holds the midscale code through the bias phase and applies D after
       the clamp release (row 26 below).
     - ``wakeup`` (codes 63, 1, 8, 31, 32, 55, 62) and ``function`` (walk through 0, 63, 1, 62
       with 20 us dwell, read settled).
   * - 2
     - The matching budget used twice the real sensitivity of the zero to a ratio error between
       the I2 and I5 paths, which made the mirrors nine times too large and their gate lines too
       slow.
     - high
     - Sensitivities of 18 r and 36 sigma(Vth)/(n UT). Loop devices of 250 um2 and mirror pairs
       with a ratio sigma near 1%.
     - ``zero_sigma`` and ``dnl_mismatch`` rows (30 mismatch samples of ``transfer``).
   * - 3
     - Wake-up at code 63. Clamping the output mirror gates to the rails and releasing them
       recharges the O4 line after the clamp, and OUT settles at 30 to 33 us.
     - high
     - The clamp no longer touches the gate lines. Dump switches carried the two output currents
       to the rails while clamped, until the parking followers of R4 replaced them.
     - ``wakeup`` row and the ``glitch_lsb`` figure of the ``wakeup`` testbench.
   * - 4
     - No reset in the sequencer. With VDD ramping and PD low the counter powers up at any value,
       and CLAMP can release with BIAS_EN. A VDDA ramp with the count done drives 21 LSB into OUT.
     - medium
     - PD clears the synchroniser and counter asynchronously. PD must be high while either
       supply ramps.
     - ``startup`` row (VDDA ramp with PD high, both loop start states), and the ``logic_bench``
       and ``logic_reset`` rows (PD in every state and short PD pulses, unknown state at
       power-up).
   * - 5
     - A zero taken as the largest magnitude of three values loses its sign, and std(abs(X)) is
       0.6 sigma, so a 0.75 LSB sigma would print as 0.45.
     - medium
     - ``zero_lsb`` is the signed zero at VDDA/2. The end voltages' zeros are printed apart.
     - ``tests/test_transfer.py`` (a negative zero), and the ``zero_sigma`` row.
   * - 6
     - ss, 2.2 V, -40 C, code 63, OUT at 1.6 V. A self-biased PMOS output cascode needs 0.77 V
       where 0.6 V is available.
     - medium
     - ``idac_refmirror`` makes VBPCO, a low-voltage cascode bias for the output stage.
     - ``transfer`` with OUT at VDDA - 0.6 V at the slow corner (``inl``, ``full_scale``).
   * - 7
     - ff, 3.6 V, 125 C, codes 62 and 63. A one-unit branch leaves M5 with 0.105 V of VSD
       against 4 UT, and the end steps shrink to 0.89 LSB.
     - medium
     - The standing units of finding 1 keep M2 and M5 at 18 units or more.
     - ``transfer`` at the fast corner (``inl``, DNL figure).

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Each was checked by the
shortest run that shows it, and each held for the plan. They are numbered S1 to S5, apart from
the findings of the other tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ss, -40 C, VDDA 3.6 V with VDD 1.08 V. In a plain cross-coupled shifter the 1.08 V input
       must overpower a PMOS driven by the whole of VDDA, four times harder than at 2.2 V, and
       no corner pairs the two.
     - high
     - The cross-coupled PMOS of ``idac_lshv`` are current-limited by long devices, so the input
       NMOS wins by ten to one at 3.6 V and ss, -40 C.
     - ``function`` runs an extra ``idac_lshv`` at 3.6 V with VDD at 1.08 V at every corner.
       ``error_lsb`` is voided unless both outputs swing fully both ways, and the project's row
       ``shifter_worst_pair`` holds the rise plus fall delay to 200 ns.
   * - S2
     - ss, N1 at 0 V as power-down opens. MT is fully on, M1 holds T near 1 V, M3 has no VSG and
       only leakage lifts N1. OUT stays near zero at code 63, which a settling time taken against
       the run's own final value scores as settled. Reproduced at tt and ss in a core testbench.
     - high
     - A start-up circuit in ``idac_core``. The first, XSN sensing N1 against one array unit and
       turning on XSI, is replaced by XSU and XSV (row R1 below), which inject while T is low
       and N1 is not high. A standing current into N1, tried first, did not start the whole
       macro at the slow corner. Power-down also holds N3 at VDDA, so
       ISRC can't lift the loop nodes above VDDA before the array currents arrive.
     - ``startup`` holds N1 at VSSA until the power-down switches open, runs both start states,
       and voids ``settle_us`` when the final OUT is off the ideal transfer by more than 1 LSB
       plus the full-scale allowance. ``wakeup`` applies the same check.
   * - S3
     - VDDA ramps to 3.3 V with VDD at 0 V. Both inputs of a plain shifter are low, so BIAS_EN
       comes up by chance, and the macro can draw its active current and drive OUT.
     - high
     - ``idac_lshv`` comes up with OUT low by construction (a one-sided pull-down and a MIM
       capacitor on its latch), so BIAS_EN_A is low. The clamp channel then reads released,
       and OUT is disconnected because the output gates close only with the clamp off and the
       bias on.
     - A third run of ``startup`` with VDD and every logic pin at 0 V, and the project's rows
       ``vdd_absent_bias_en``, ``vdd_absent_release``, ``vdd_absent_idd`` and
       ``vdd_absent_out``.
   * - S4
     - ``idac_top`` with CODE[1] and CODE[3] crossed. In every code of the walk 0, 63, 1, 62, 31,
       32, 21 bit 1 equals bit 3 and bit 2 equals bit 4, so the walk passes.
     - medium
     - Code 6 ends the walk. With code 21 it gives bits 1 to 4 patterns that no crossing keeps.
     - ``function`` walk 0, 63, 1, 62, 31, 32, 21, 6.
   * - S5
     - Whether D is registered after wake-up was not defined. A registered D freezes with a
       stopped clock and can catch 63 or 0 on a 31 to 32 change near a clock edge.
     - medium
     - D passes straight through once the clamp is released, with no setup or hold to CLK.
       The pin table says so.
     - ``function`` stops CLK after 19 cycles, before the walk, and still steps every code.
       The ``logic_bench`` row stops the clock after release and moves D at random.

Review of release 0.1 and the plan for releases 0.2 and 0.3
-----------------------------------------------------------

The first six rows, R1 to R6, are the repairs asked after the review of release 0.1. Findings 8
to 12 were found in the revised plan and continue the numbering of the first table, which ends
at 7. A row that is still open names its line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``wakeup`` stopped with 'timestep too small' at tt and fast, 8 of 30 ``transfer`` samples
       aborted, and the operating points of ``stability``, ``idd`` and ``transfer`` came from the
       transient fallback.
     - high
     - The transient testbenches run the sequencer's RTL through d_cosim. ``transfer`` makes one
       DC sweep from the clamped state at code 0. A start-up that injects only while T is low and N1 is not
       high (XSU, XSV). rshunt where the n-well diodes stall gmin stepping.
     - Every run of every testbench in CI, with the fallback counted from the run logs; all 30
       ``transfer`` samples run (``dnl_mismatch``, ``zero_sigma``).
   * - R2
     - One ngspice run looped over codes and OUT levels, and CI took 34 to 41 minutes.
     - high
     - Each code and OUT level of ``wakeup`` is a run of its own (the at lists of
       ``wakeup_codes`` and ``wakeup_glitch``), and the transfer sweep takes about a minute.
     - The wall time of ``.ci/run`` in the README.
   * - R3
     - The zero's sigma was 0.451 LSB over 22 samples.
     - high
     - Loop devices of 500 um2 in two halves, sink and output mirrors of 8/40.
     - ``zero_sigma`` over 30 samples; ``doc/matching.md`` gives the contributions.
   * - R4
     - Glitch of 22.3 LSB at the slow corner and 7.6 to 13.2 LSB from the switch charge.
     - high
     - One summing node and one output switch, starved release edges, SUM parked at OUT while
       clamped, and a bias phase long enough for the loop to settle before release (12 clocks
       until release 0.3, row 26 below from release 0.4). In the layout, HOLD
       runs away from the parking amplifiers' nodes and OUT takes the top track of the channel.
     - Project rows ``wakeup_glitch`` (macro) and ``out_release_glitch`` (output stage alone),
       OUT at 0.5 V, VDDA/2 and VDDA - 0.6 V.
   * - R5
     - The n-well junctions of the loop devices (T, N1, N3) were in no view.
     - medium
     - The kit's n-well diode on each loop well (``bench/loop_wells.spice`` until release 0.3,
       the wells of the GDS from release 0.4, row 16 below). A
       switch in M1's drain (XPD5) opens M1's leakage path in power-down, which keeps the
       junctions' current within the power-down limit.
     - ``stability``, ``wakeup``, ``startup``, ``idd`` (``idd_powerdown``), ``transfer``,
       ``function`` and the model testbench.
   * - R6
     - The loop was opened in a renamed copy of the core, so the drawn core was never in it.
     - medium
     - MT's gate is the port NFB, joined to N1 in ``idac_converter``. The copy script is gone.
     - ``loop_stability`` on the extracted core, ``loop_step_overshoot`` and
       ``loop_step_ringing``.
   * - 8
     - tt, code 63, OUT at VDDA - 0.6 V. The PMOS switch charge (about 19 fC) reaches OUT as
       7.6 LSB.
     - high
     - As R4.
     - ``wakeup_glitch`` at every corner and OUT level.
   * - 9
     - CI could not fit 30 minutes with the benches as written.
     - high
     - As R2.
     - README, CI wall time.
   * - 10
     - The reset test as planned fails a correct sequencer.
     - medium
     - X on D only while clamped. BIAS_EN and CLAMP are checked once PD has been high, CODE
       while clamped (while D[5] is known, from release 0.4) and CODE = D once applied.
     - ``logic_reset``, from ``bench/logic/idac_seq_reset_tb.sv``.
   * - 11
     - The stability row never sees the drawn core.
     - medium
     - As R6.
     - ``loop_stability`` with ``idac_core`` extracted.
   * - 12
     - A 10% overshoot check fails a loop at 60 degrees.
     - medium
     - V(N1) below 14.5% with no second excursion.
     - ``loop_step_overshoot`` and ``loop_step_ringing``.

Review of release 0.3 and the plan for release 0.4
--------------------------------------------------

Findings 13 to 22 come from the review of release 0.3, which also ran cases outside the corners,
and findings 23 to 27 from the review of the plan for releases 0.4 and 0.5. The quarter range of
release 0.5 is not built yet, so rows 23, 24 and 27 name the cover that release is to bring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - ``wakeup`` integrated the glitch in the hold source behind 10 kOhm and 10 pF, which hides
       up to 1.6 fC. At the pin, release 0.3 gave 1.99 fC at tt, code 63, VDDA/2 and 5.15 fC at
       code 8, VDDA - 0.6 V, where the testbench printed 0 fC.
     - medium
     - A zero-volt source between the OUT pin and the hold carries the current that ``wakeup``
       integrates, as in ``out_release``. SUM - OUT at the clamp release is printed beside it
       (``sum_out_mv``) and held to no limit.
     - ``wakeup_glitch``, ``wakeup_worst_glitch`` and ``wakeup_fast_clock_glitch``, at the pin.
   * - 14
     - Fast corner, code 0, VDDA/2, PD falling just after a CLK edge: 24.04 us at 1 MHz and
       25.58 us at 0.9 MHz against 25 us.
     - high
     - Code 0 joins the wake-up set, and the tail and bias phase are cured as in row 26.
     - ``wakeup_worst`` (codes 0 and 63, three OUT levels, 0.9 MHz, PD 22 ns after an edge,
       at most 20 us), and code 0 in ``wakeup_codes`` and ``wakeup_glitch``.
   * - 15
     - The I6 sink reaches SUM before the source's gate line G4 and pulls SUM to VSSA in the
       bias phase, and the 50 nA followers had not brought it back by the release. With the
       shorter bias phase of row 26 this gave up to 11 fC at the fast corner and 33 fC at the
       slow corner with a 1.1 MHz clock.
     - medium
     - BIAS_EN follows PD at once and only the count waits for the synchroniser. 200 nA more
       follower tail while clamped, switched off at the release. G4 held low, not high, in
       power-down. D applied a clock after the clamp release, with the held code the midscale
       code on D's side of zero (31, or 32 for D from 32).
     - ``wakeup_fast_clock_glitch`` (1.1 MHz, PD 18 ns before an edge, codes 0 and 63, three
       OUT levels), ``out_release_glitch`` on the stage alone with the new sequence.
   * - 16
     - idd and the VDD-absent case counted the junctions of the twelve loop wells only:
       45.8 nA and 46.2 nA at ff, 125 C against 50 nA.
     - high
     - Every n-well on VDDA or pulled there in power-down has the kit's diode in ``idd``,
       ``startup`` and every macro testbench: from the GDS for the drawn blocks, from written
       outlines for the others. Drain switches on M4 and M6 (XPD6, XPD7). The array's units and
       well sit on VA, cut from VDDA and pulled low in power-down.
     - ``idd_powerdown_target`` and ``vdd_absent_idd_target`` (40 nA with every well), besides
       the locked ``idd_powerdown`` and the project's ``vdd_absent_idd``.
   * - 17
     - The loop wells in the testbenches were 34 x 13 um against 34.14 x 13.84 um drawn, and
       XSU's well was missing.
     - low
     - ``scripts/well_junctions.py`` reads the wells, their nets, areas and perimeters from the
       GDS and writes ``bench/drawn_wells.spice``.
     - ``tests/test_drawn_wells.py`` fails when the committed file differs from the GDS, and
       checks a known well drawn in the test.
   * - 18
     - Swapping two bit weights left the model's full-scale agreement at 0.015% while the
       model was 16 LSB off at codes 31 and 32.
     - medium
     - The model testbench compares codes 1, 31, 32 and 62 with the transistors.
     - ``model_code_error`` (0.1 LSB) at every corner, caught by ``fault_model_code``.
   * - 19
     - With VDD absent the model drew 4.04 uA and its output switch was a quarter closed.
     - medium
     - A VDD-present term gates the model's bias and switch.
     - The model testbench prints the model's and the transistors' VDDA current with VDD absent.
   * - 20
     - A loop row in the wrong order passed DRC, LVS, the rule script and every testbench.
     - medium
     - ``tests/test_layout_centroid.py`` finds each device in the GDS by its nets and checks
       the loop centroids, c(M2) - c(M4) - c(M5) + c(M6), and the mirror stacks.
     - The test in ``make test``, and ``fault_layout_order`` in ``signoff/idac_core.toml``.
   * - 21
     - The crossings ran transfer, stability and function only.
     - medium
     - ``make crossings`` adds ``wakeup`` (worst case and fast-clock glitch at code 0),
       ``startup`` and ``idd``.
     - ``doc/crossings.md``.
   * - 22
     - Statements that claimed more than was run (this table's row 10, the release 0.3 wording,
       its numbering, a fit miss in the failure notes, a timing session in the flow notes,
       ``make model_records`` on a clean clone, the MIM's place in the datasheet, the wording of
       ``fault_circuit_block``).
     - low
     - Each statement now says what was run, or was removed.
     - The files themselves.
   * - 23
     - tt, code 31, OUT 0.5 V in the quarter range. The NMOS switch half sources about 15 nA into
       the pin for 0.5 us in either range, against a band edge of 3.97 nA: 5.07 fC.
     - high
     - Not built. The release is to inject in proportion to the range, at most 2 nA in the
       quarter range.
     - Quarter-range rows of ``wakeup`` and ``out_release`` (release 0.5, open item
       ``quarter_range``).
   * - 24
     - Output segments narrower than the input fingers copy 0.93 to 1.03 of their share, which
       moves the full scale by up to -3.9% in both ranges.
     - high
     - Not built. Every device of a segmented mirror is to be one unit finger of the same W and
       L, with a shared centroid.
     - ``full_scale``, the quarter range's full-scale row and a layout test (release 0.5, open item
       ``quarter_range``).
   * - 25
     - A 20 mV bound on SUM - OUT at the release cannot pass at code 31, where a follower needs 18
       to 29 mV of offset, and does not predict the glitch.
     - medium
     - SUM - OUT is printed beside the glitch and held to no bound.
     - ``wakeup_glitch`` at the pin, with ``sum_out_mv`` printed.
   * - 26
     - The wake-up target of 20 us cannot be met by a shorter bias phase alone: the tail after
       release had a 2.5 us time constant at the nodes that carry the standing units.
     - high
     - 18 standing units a side with a 7:11 scale mirror (tail near 1.2 us at the fast corner),
       lighter IREF and VBP loads (1/10 reference devices, 0.7/14 array units), BIAS_EN from PD,
       and a count of 9 clocks to the clamp release and 10 to D from the synchroniser's second
       edge. The larger sink current leaves the loop a second DC state at the slow corner, an
       open item in ``signoff/pending``.
     - ``wakeup_worst``, ``wakeup_fast_clock_glitch``, ``startup`` (both start states).
   * - 27
     - 1.38 CPU minutes a wakeup run. The quarter range's wake-up set at three corners would need
       about 207 CPU minutes on its own.
     - medium
     - A CPU table by testbench in the README before cases are added, and the quarter range's
       wake-up cases limited to codes 0, 31, 32 and 63 at the three OUT levels.
     - The README's CPU table and the CI time (release 0.5, open item ``quarter_range``).

Review of release 0.4 and the plan for its completion
------------------------------------------------------

Findings 28 to 38 come from the review of release 0.4, which started the loop from states the
testbenches never reach, probed the release and ran corners beside the three, and from the review
of the plan that answers it. Most of the fixes are not built yet. Each such row says so and names
its open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - ss, 2.2 V, -40 C, PD low. A transient started at N1 0.67 V, T 1.53 V stays there at codes 0,
       31 and 63, and a 1 ms VDDA ramp with PD low ends in it. OUT reads near zero and VDDA draws
       88 uA.
     - high
     - Not built. M1's drain switch made long (near 1/19) so that M1 cannot carry the state's
       current, with finding 30.
     - ``startup`` from that state and after a slow ramp with PD low, and the planted fault
       ``fault_circuit_startup``, none built yet (open item ``loop_low_state``).
   * - 29
     - Code 32, OUT 0.5 V: 3.49 fC at tt and 8.59 fC at fast. Probes split it into the REL_A
       track's coupling to OUT (7.0 fC), XSN's gate charge (8.5 fC) and a few fC from the
       followers. ``signoff/pending`` had named the NMOS follower's load mirror (30 nA), which
       gives 2 to 6 nA.
     - high
     - Not built. REL_A screened from OUT and each switch half sized by its injection rate.
       The recorded cause is corrected.
     - ``wakeup_glitch`` (open item ``idac:spec:wakeup_glitch``) and a 1 fC target row (open item
       ``wakeup_glitch_target``).
   * - 30
     - At a corner beside the three, ``transfer`` lost its operating point at the output stage's
       PBOOST, and ``idd`` stopped on a well diode. At ss, 3.6 V, -40 C ``transfer`` and
       ``stability`` give no figure.
     - high
     - ``idd`` now runs gear, as every transient testbench that switches. Not built: a DC path
       for every node and operating points without nodesets.
     - ``doc/crossings.md`` with a figure in every cell (open item ``operating_points``).
   * - 31
     - Iscale 100 nA, 125 C: the full-scale error is -5.44% at tt in CI's own ``inl_low_scale``
       case, while the pins allow 0.1 to 1 uA.
     - medium
     - Not built. A project row at 100 nA and 125 C, the leakage restored at its cause (row 35),
       and the datasheet's range of ISCALE.
     - ``full_scale_low_scale`` (open item of that name).
   * - 32
     - Array units shrunk to 0.7/14 and IREF gates to 1/10 for a faster bias phase raised zero
       sigma from 0.227 to 0.292 LSB and the worst DNL from 0.239 to 0.307 LSB.
     - medium
     - Not built. Matched area restored, with a bias-phase current boost that the release turns
       off.
     - ``zero_sigma``, ``dnl_mismatch`` and doc/matching.md (open item ``matching_area``).
   * - 33
     - Documents and tests that said more than was run (glitch maxima, the 100 nA sentence, the
       wells in every testbench, a stale run citation, comments in idac_core, idac_refmirror and
       schematic_wells, the wake-up final window, the off-conductance test, the array generator,
       "DRC clean").
     - medium
     - Each statement now says what was run. The off-conductance tests use unequal OUT voltages,
       and a test regenerates the array netlist. Not built: the final window after 25 us.
     - The files themselves, ``tests/test_model_run.py``, ``tests/test_array_netlist.py`` (open
       item ``wakeup_final_window``).
   * - 34
     - ss, OUT at VDDA/2, codes 31 and 32, switch halves driven together: both follower tails stop
       0.17 us before either half conducts, and SUM drifts 55 mV (about 2.7 fC).
     - high
     - No balancing of the halves and no dummy. The follower tails stay on the sequential edges,
       as today. Not built: the printed time from first conduction to the last tail-off.
     - ``wakeup`` at the slow corner, codes 31 and 32 (open item ``idac:spec:wakeup_glitch``).
   * - 35
     - The full scale is set by L3, the leakage that leaves N3 other than through M4 and M6, and
       not by the N1, O4, O6, P or Q leakage a first cure aimed at.
     - medium
     - Not built. A replica of M4's and M6's wells and drains mirrored into N3, off in power-down.
     - ``full_scale_low_scale`` at tt and fast, and a run that prints L3 by part (open item
       ``full_scale_low_scale``).
   * - 36
     - Gear at a 50 ns step damps the loop's 1.7 MHz ring, so a 16.5% overshoot would read 14.5%.
     - medium
     - ``stability`` keeps trap at a 5 ns step, and gear stays in the testbenches that switch.
     - ``loop_step_overshoot`` and ``loop_step_ringing`` at each corner.
   * - 37
     - The zero's coefficients were taken as 18 r and 36 sigma(Vth)/(n UT), from the 4.5 standing
       units of release 0.3.
     - low
     - doc/matching.md uses 99 r/4 and 49.5 sigma(Vth)/(n UT), and idac_core's comment its 0.25
       LSB.
     - ``zero_sigma`` and doc/matching.md.
   * - 38
     - The release at the 11th edge comes at 12.2 us and D at 13.3 us at 0.9 MHz, so a 2 us tail
       gives 21.6 us against the 20 us target.
     - low
     - The wake-up budget counts the 11th edge. Not built: the tail's time constant printed, at
       most 1.6 us at every corner.
     - ``wakeup_worst`` at every corner (open item ``wakeup_tail``).

Findings from our own runs
--------------------------

These were found in our own runs after the reviews. They are numbered D1 and on, apart from the
findings of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The sequencer's 1.2 V cells leak 0.93 uA from VDD in power-down at the fast corner, unseen
       by a VDDA-only testbench.
     - high
     - idac_seqswitch cuts their supply, stretches the reset and holds the clamp.
     - ``idd_powerdown``, with VDD counted.
   * - D2
     - The datasheet's full-scale error did not say that it measures the span, (I(63) - I(0))/2,
       and leaves the zero offset out.
     - low
     - The condition cell says so, and the README's full_scale row.
     - The files themselves.
