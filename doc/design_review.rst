.. ---------------------------------------------------------------------------
.. design_review.rst  Findings of the architecture reviews and their cover
.. ---------------------------------------------------------------------------

============================
osstegdrive design review
============================

1. First review
===============

The architecture (osstegdrive architecture, sections 1 to 8) was read against
the specification by reviewers who took no part in it. Each finding below was
shown with a concrete failing case and has been fixed in the architecture. The
last column names the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With cmp_out stuck at HI = 1 every packet goes to storage, which counts as
       "where HI said", and the rail only falls 44 mV in eight frames, so rows 1
       and 3 pass with a broken comparator.
     - blocker
     - A packet is good only if HI also agreed with the rail whenever the rail
       was more than 25 mV from 1.5 V. The storage 1.0 V run must use both paths.
       vin_eq_mV is a row at every corner and storage voltage.
     - converter figures packets_ok, paths_used (row both_paths) and vin_eq_mV
       (row vin_equilibrium). The one-off run with the latch forced high is in
       section 3.
   * - R2
     - Only two or three of eight packets reach the rail. A model code two steps
       off leaves about 10% of peak at turn-off, although the loop would settle.
     - major
     - The bench confirms each path's code with one-frame transistor runs before
       the eight-packet run.
     - converter figures code_err_out and code_err_sto at every corner
   * - R3
     - The divider must rise 0.75 V and settle to 0.5 mV in 5 us, which allows
       0.6 pF, while the StrongARM kicks 10 to 25 mV into it.
     - major
     - Equal capacitance on both cmp_out inputs, so the kick is common mode.
       DIV_EN leads CMP_CLK by 10 us.
     - cmp_out offset bench with both source impedances, divider settle_mV at
       every corner
   * - R4
     - Nine converter runs of 10 CPU-minutes, or an hour each with LX ringing,
       break the 30-minute aim.
     - major
     - MD damps LX. Each run has a budget of 5 CPU-minutes and prints cpu_s. The
       controller is co-simulated from its RTL and its power is taken from a
       one-frame run of the gate netlist.
     - converter figure cpu_s, the CI time in the README
   * - R5
     - Undamped, LX rings at 9.8 MHz for 140 us, reaching -0.55 V and 2.1 V, and
       86 mV is left when ZRST releases.
     - major
     - MD closes once UP is latched and opens at the next FIRE. The dead time is
       at most 2 ns at ss_cold.
     - converter figures lx_max_V (row lx_before_strobe) and lx_ring_mV, drivers
       dead_ns at every corner, and since N1 the rows lx_low, lx_high and
       terminal_pairs over the whole window
   * - R6
     - No reset voltage of cmp_zcs kept the LX-side gate inside its window.
     - major
     - With R5, LX stays within 0 to 1.95 V until STROBE. Limits are terminal-pair
       voltages of at most 1.95 V, and the reset voltage is VIN.
     - cmp_zcs_range figures vpair_max_V, cm_min_V and cm_max_V
   * - R7
     - A rail-following one-shot bias spreads the delay 0.63 to 1.56 times, which
       pushes the PMOS step to 9.4 ns and the NMOS range off 713 ns.
     - major
     - The threshold tracks the bias. Codes are tN = 460 + 19 ns x NCODE and
       tP = 96 + 5 ns x PCODE.
     - oneshot figures step_max_ns, tn_min_ns and tn_max_ns at every corner
   * - R8
     - MPS has only about VSTO of gate drive plus body effect, which loses 0.5 to
       1.1 uW at storage 0.8 V.
     - major
     - MPS about three times wider than MPO. The budget carries the MPS drop.
     - power_stage mps_drop_mV at each storage voltage, converter rows at 0.8 V
   * - R9
     - MPO at L = 0.15 um leaks over 0.6 uW at 70 C.
     - major
     - MPO at L = 0.25 um. Leakage is budgeted at typical and at ff_hot.
     - power_stage leak_nW at ff_hot, converter pctrl_nW and pnet_uW at ff_hot
   * - R10
     - About 28 flops on the 100 kHz clock take 90 to 110 nW.
     - minor
     - Only the frame counter and the frame-timing flops run on CLK. The code
       registers are clock-gated once a frame.
     - converter figure pctrl_logic_nW at typical
   * - R11
     - The specification gives both comparators a mismatch run, the architecture only one.
     - minor
     - A cmp_zcs bench with 30 samples and a row of 3 sigma 30 mV.
     - cmp_zcs offset_mV, 30 samples at every corner
   * - R12
     - The input time constant was given as 4.4 ms, ignoring the converter's own
       input conductance.
     - minor
     - Corrected to CIN (20 kOhm || Rin) = 2.2 ms.
     - no test. The converter bench prints vin_eq_mV beside vin_avg_mV.

2. Second review
================

A second reading of the architecture against the specification, again without
simulation, found the three cases below. Each held for the architecture as
written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The architecture has one configuration, of kind models, and nothing makes the
       converter load the extracted netlists of the drawn blocks. A layout with
       a DRC error, a missing strap or twice the estimated LX capacitance would
       still pass every converter row on schematics.
     - major
     - Each drawn block has a configuration of kind analog (DRC in both decks,
       LVS, extraction and one row on the block). The sign-off configuration
       simulates the three drawn blocks from their extracted netlists, which
       signoff matches against the schematic and against a fresh extraction of
       the layout, and the converter testbench fails unless each of the three
       reaches it extracted. The Makefile rebuilds a netlist whenever its layout
       changes.
     - signoff/power_stage.toml, signoff/drivers.toml, signoff/cmp_zcs.toml, and
       the converter rows of signoff/osstegdrive.toml in CI
   * - S2
     - The run starts VIN at the model's equilibrium. If that is 15 mV above the
       circuit's own, the input capacitor gives up about 0.26 uW over the run,
       and a converter that nets 2.1 uW reads 2.3 uW.
     - major
     - pnet_uW takes out the input capacitor's share of the delivered power at
       the run's own efficiency. The raw figure is printed as pnet_raw_uW and
       the capacitor's power as pcin_uW.
     - tests/test_measure.py (borrowed power, corrected delivery), converter
       figures pcin_uW and pnet_raw_uW at every corner
   * - S3
     - Reset held with the generator connected lets VIN charge to 600 mV, so the
       first packets peak near 19 mA, MPO opens on about 12 mA, and LX passes
       1.95 V before STROBE. Every transistor run starts in steady state.
     - major
     - The start mode of the controller (osstegdrive start from reset,
       sections 2 and 3) grows both on-times from short ones, steered by the
       ZCS decisions, and hands over at the trimmed NMOS on-time. Reviewed as
       section 4 below.
     - model start figures at every corner in CI, and the transistor run
       from reset (make startup), section 5

3. Review of the first landing
==============================

The first landing was read whole (every circuit, the converter testbench and
its measurement code, the controller, the configuration and the list of open
items) and its CI run repeated on a clean clone. Every converter and block row
was met at the three corners on the schematic. The findings below are the
ones that needed work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - L1
     - The storage path settles with 0.1 to 0.6 mA of reverse current, because
       the storage switch's gate edge couples into LX before the ZCS decision.
       izcs reached 6.6% at ff_hot with storage at 1.4 V, and extraction adds
       coupling.
     - izcs is now printed for each path (izcs_out_pct, izcs_sto_pct). A
       correction of the decision is due if either passes 8% after extraction.
     - converter izcs_out_pct and izcs_sto_pct at every corner and storage
       voltage, on the extracted blocks
   * - L2
     - The steady-state model missed the settled storage code by 16 at ff_hot
       with storage at 0.8 V, which cost seven confirmation runs.
     - The code search is kept. The storage switch's drop is to come from
       block runs in the full model.
     - converter code_err_sto and bench_cpu_s; pending row model
   * - L3
     - A start from reset with VIN at 600 mV: a shorter tN alone raises the
       input resistance as 1/tN^2 and leaves VIN near 470 mV, so the first
       full-length packets still peak near 15 mA.
     - The start mode of the controller, which moves both codes with tN,
       reviewed before it was built (section 4).
     - model start figures in CI, make startup (section 5)
   * - L4
     - The README's results table was empty, and one heading in
       doc/failures.rst had no underline.
     - The table is filled by doc/results.py from the CI run, and the heading
       is mended.
     - README section 2

4. Review of the start from reset
=================================

The start sequence (osstegdrive start from reset, as first written) was read
with the specification, the architecture, the controller and the one-shot by
a reviewer who took no part in it. The reviewer ran the one-shot at three
corners, a frame-by-frame estimate of the start and the controller in
Icarus, and found the four cases below. The start from reset document
describes the sequence as fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The sequence took the base capacitor as 24 units and the START floor as
       40 ns. The one-shot gives 19 units and 96 ns at typical (18 to 20
       units over corners). At ss the trimmed NCODE is 5, so the start ended
       with START still high and a tN 164 ns longer than the trimmed one,
       which left 4.8 mA of reverse current after the hand-over.
     - major
     - START is high only while the start length is below 19, and the NCODE
       bus carries the length less 19 above it. The start ends in exactly
       the trimmed configuration for every NCODE.
     - logic bench (start mode of the reference model), model start figures
   * - T2
     - Storage at 0.8 V and the rail above 1.5 V at release: the first storage
       packets, at the shortest tN and PMOS code 0, left 1.75 mA of forward
       current at typical (2.27 mA at ss), and each code step removed only
       0.09 mA, so LX reached 1.8 to 2.1 V before STROBE for several packets.
     - major
     - The storage path starts at half its INIT_STO code, which leaves reverse
       current from 0.8 to 1.4 V. The transistor run from reset starts the
       rail at 1.52 V as well as 1.30 V, so its first packets go to storage.
     - make startup (rows startup_lx, startup_forward), model start figures
   * - T3
     - A 15 ms reset from steady state leaves the rail near 1.29 V, because
       the load drains it while VIN recharges. The first rail packets of the
       first sequence carried 75 pJ against 420 pJ drawn a frame, so the rail
       took 20 to 40 frames to return above 1.44 V.
     - major
     - The rail path starts at start length 8 and PMOS code 24, a pair matched
       to 600 mV into 1.3 V at every corner. A rail of at least 1.2 V at
       release is stated as a condition of the start.
     - make startup (row startup_rail_recovers), model start figures
   * - T4
     - A reset asserted during a packet cleared FIRE and BIAS_EN at once, so
       the one-shot dropped the packet with up to 11 mA in the inductor and LX
       sat near 2.1 V for about 140 ns.
     - minor
     - At first none. Clearing those registers at a clock edge instead
       finished the packet, but left FIRE unknown for up to two clock edges
       at power-up with RST_N low, which fired a packet at time zero in the
       transistor run from reset. Fixed later as N3 (section 5).
     - reset_in_packet rows, oneshot_hold row, logic bench

5. Review of the landing that built the specification
======================================================

The landing that met every row of the specification was read whole by four
readers, each taking a part, and its clean-clone CI run was repeated. Its
waveforms were read over the whole window of all nine converter runs. The
findings below are the ones that needed work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - N1
     - After every packet LX rang to -0.39 V (ff_hot) and -0.51 V (ss_cold)
       for 53 to 175 ns, because MD closed only after STROBE's 20 ns width.
       MPO and MPS then saw 1.90 to 2.03 V from gate to drain.
     - The ZCS comparator flags its decision on a new output, DECIDED, and
       the one-shot raises DAMP on it, 0.7 to 1.2 ns after the decision. That
       alone still left LX at -0.40 V at typical, because the 1.1 um MD
       saturated on the step after the PMOS opened. MD is now four 2 um
       fingers (200 Ohm at typical, 280 Ohm at ss_cold), which overdamps LX.
     - converter rows lx_low, lx_high, terminal_pairs and
       damping_after_decision at every corner and storage voltage on the
       extracted blocks, cmp_zcs_range from LX at -0.3 V
   * - N2
     - The start from reset is safe for one length of reset only. COLD low
       after a long reset (VIN back near 600 mV) gave 18.7 mA packets with
       11.4 mA left at turn-off. COLD high after a short reset (VIN near
       300 mV) leaves reverse current.
     - Not built. The PMOS on-time cannot be shorter than 72 to 123 ns over
       the corners, so no first pair of on-times ends near zero current both
       at 300 and at 600 mV: a pair short enough in tN for 600 mV leaves mA
       of reverse current at 300 mV. A safe start needs VIN to be known (the
       sampled VIN check planned with the third path) or a shorter start
       timer for the PMOS. The case stays open in the pending list.
     - make startup, cases vin300, vin600 and init14 (osstegdrive start from
       reset, section 6), pending row start_any_vin
   * - N3
     - A reset during a packet cut it (T4). FIRE is not a pin, so no
       integrator can avoid the case.
     - A reset that lands while FIRE is high clears the controller at the
       CLK fall that ends FIRE, so FIRE, BIAS_EN, SEL, PCODE, NSHOT and
       START hold through the packet. FIRE cannot pulse while its flops are
       cleared. The one-shot also holds a packet that FIRE has started, and
       its bias, until DAMP.
     - reset_in_packet rows at every corner, oneshot_hold row, the logic
       bench's reference model and the reset test's FIRE width check
   * - N4
     - The start rows saw LX only up to STROBE, while the forward-current
       peak comes 17 to 25 ns after turn-off. The mismatched INIT_STO case
       was never run.
     - The start runs measure LX over each packet's 5 us from FIRE and run
       INIT_STO set for 1.4 V with storage at 0.8 V.
     - make startup, rows startup_lx_low and startup_lx_high
   * - N5
     - The start mode stepped the PMOS code by two, 14.5 ns at ss_cold.
     - One step.
     - logic bench (start mode of the reference model), model start figures
   * - N6
     - No test reached converter_figures or the model's control energy.
     - Tests on waves and corners of known power.
     - tests/test_measure.py and tests/test_model.py, which fail on a
       swapped sign of control power, a lost division, a factor of 2 and a
       missing column
   * - N7
     - The model read the one-shot's idle current as zero.
     - The one-shot run now begins with a quiet window in which the idle
       current is taken, and too few samples there is an error.
     - tests/test_model.py, model bench
   * - N8
     - The datasheet labelled the model's rows as extracted.
     - doc/results.py names the model as their source.
     - tests/test_results.py, datasheet section 6

The lesser findings were handled as the next table shows.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Fix
     - Covered by
   * - merge_fingers summed junction areas in each finger's own order and
       kept shorted dummies
     - Areas and perimeters are summed on their own nets, and devices whose
       terminals all sit on one net are left out
     - tests/test_merge_fingers.py, signoff's match of every merged netlist
   * - Schematics used res_high_po where Magic extracts res_high_po_0p35
     - Every 0.35 um resistor is res_high_po_0p35. In the kit's combined
       models, which sign-off loads, that is res_high_po at w = 0.35, so no
       on-time, ratio or delay moved. LVS does not compare resistor bodies,
       so benches/resistors.py now compares every drawn resistor chain with
       the schematic.
     - oneshot, divider and cmp_zcs rows, resistor_lengths rows of the drawn
       blocks
   * - NCODE and COLD had no input delay, and check_setup did not gate
     - Both constrained as the other inputs, and a constraint problem
       counts as a flow violation
     - flow_violations row, tests/test_flow_figures.py
   * - setundef ran before check -assert
     - check -assert runs first
     - flow/synth.tcl in every build
   * - Resetting both FIRE flops could leave a short pulse on FIRE
     - The falling-edge flop is set by the reset
     - reset test (every FIRE pulse one clock phase long)
   * - The model clamped the rail share at 1 without a flag
     - SteadyState.share_clamped, printed by the model and converter benches
     - tests/test_model.py
   * - The model missed the storage code at 0.8 V by 84 to 102
     - No change was aimed at it, and the cause of the earlier miss was not
       traced. In the CI run of commit 9a67919 the model's storage code at
       0.8 V missed the confirmed one by 0 to 3, inside the aim of 8
     - converter code_err_sto at every corner
   * - cmp_zcs's XMT comment and a line of the design failures were stale
     - The comment gives the tail's measured pull-down, and the failure note
       on FIRE at power-up says what replaced it
     - none

6. One-off runs
===============

R1 asks for one run, outside CI, with the output comparator's latch held high.
tests/cases/r1_hi_stuck_high.patch ties both inputs of the latch's reset gate
to VDD in a copy of the project, and ``make stuck-hi`` runs the converter
testbench on that copy at typical with storage at 1.0 V.

The run below was made on the schematic with that patch, at typical, storage
at 1.0 V. The rail fell to 1.455 V with every packet in storage, so rows 1 and
3 alone would have passed. packets_ok fails, and so do the project's rows on
the paths used and on the confirmed codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Stuck HI
     - Limit
   * - packets_ok
     - 4
     - at least 8
   * - paths_used
     - 1
     - at least 2
   * - codes_confirmed
     - 1
     - at least 2
   * - vout_min_V
     - 1.455
     - at least 1.44
   * - vin_avg_mV
     - 297.1
     - 260 to 340

Leakage of the extracted switches. power_stage's own configuration, which
simulates Magic's netlist with a device for each finger, read leak_nW of
2.74 nW at typical, 2.17 nW at ss_cold and 5.68 nW at ff_hot; the converter's
configuration, on the merged netlist, read 0.083, 0.0072 and 2.38 nW. A one-off
deck, not kept in the project, run with signoff's typical header at 1.5 V
and 27 C on one PMOS of L = 0.25 um held off, split the
currents: 400 devices of 5 um each gave 1.50 pA of drain-junction current
apiece, 600 pA in all, and one device of 2,000 um with nf = 400 gave 1.60 pA.
The channel currents agree (gm scales by exactly 400). The difference is
ngspice's gmin of 1 pS, which it puts across every junction: 1.5 pA a device
at 1.5 V, about 2.6 nW over the 2,007 devices of the stage. The merged
netlist's figure is the physical one, and the per-finger figure is the
higher of the two; both are far below the 30 nW and 800 nW rows.


7. Later findings
=================

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Finding
     - Fix
     - Covered by
   * - Logic power simulated on kit cells without junctions or wire loads
     - Cells extracted from the kit's layouts, estimated wire loads
     - model bench logic figures, row 6
   * - Datasheet gave switch-node ratings at any code, and a safe start near
       600 mV at any rail
     - Bounded to settled codes and a rail near 1.3 V at release
     - converter window; start from reset, section 6
