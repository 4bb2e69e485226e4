.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===========================
osstegdrive design failures
===========================

Each entry is a failure seen in simulation while the blocks were designed,
with its cause and the fix now in the design.

1. Power stage and drivers
==========================

LX overshoot at ss_cold
   LX reached 2.04 V after an output packet and 2.13 V after a storage packet.
   The switches and the 2 pF pad put only about 6 pF on LX, so the node slewed
   at 1.5 V/ns, faster than the 1.6 ns from GN falling to GPO low. A 3.2 pF MIM
   capacitor on LX, a stronger NOFF sense inverter and faster first stages in
   the PMOS chains bring the slew near 1 V/ns and the peak to 1.48 V.

LX ringing at ff_hot
   A PMOS that closed while LX was still near 0.9 V let the rail charge LX
   through the 1 nH VOUT pin, and LX rang to 1.99 V. 100 pF of MIM decoupling
   on VOUT inside the power stage holds the rail during that edge.

Gate-node ringing in the first drivers testbench
   Gate nodes rang by 0.2 V because the chip's VSS went through 1 nH while the
   drivers' supply was ideal. The testbench now ties VSS to ground and keeps
   the package model on VOUT, VSTO, VIN and LX.

Driver leakage at ff_hot
   pfet_01v8 at L = 0.15 um leaks about 8 nA/um at ff_hot, about 2 uW for the
   driver chains. Every driver PMOS is at L = 0.2 um.

Storage switch loss at 0.8 V
   At L = 0.25 um the storage switch lost about 1.06 uW at storage 0.8 V
   against a 0.9 uW budget, and widening it helped little. MPS is now at
   L = 0.2 um, which gives about 0.84 uW. Its leakage at ff_hot stays near
   2.4 nW.

LX below ground with MD closed on the decision
   With DAMP raised on the ZCS decision, MD was fully on 8 ns after the
   PMOS opened, and LX still rang to -0.40 V at typical. The 1.1 um switch
   saturated on the 1.2 V step between the node and VIN and carried about
   0.3 mA, so it did not damp the 1 mA swing of the coil. MD is now four
   2 um fingers, 200 Ohm at typical, which overdamps LX. The converter runs
   at typical and ss_cold then kept LX above -0.02 V.

2. One-shot
===========

On-times disturbed by a shared bias
   PMOS mirror outputs switched on in each phase dumped charge into a 100 nA
   weak-inversion reference and moved the on-times by about 100 ns. The delays
   now come from RC ramps charged from the rail through res_high_po, compared
   with a half-rail threshold sampled when BIAS_EN rises, so no bias node is
   shared between phases.

No comparator headroom at ss_cold
   pfet_01v8 needs 0.9 to 1.0 V of gate drive at 100 nA, which left about
   0.4 V for a PMOS-input comparator at 1.4 V. The ramps are compared at half
   the rail with an NMOS pair.

Resistor parasitics of another model file
   The first sizing used a model file whose res_high_po carries 142 fF at each
   end of a 2 MOhm resistor, against 36 fF in the models that sign-off loads,
   so tN came out 20% short. Every size was redone against the sign-off models.

Uneven code steps
   Equal minimum switches under every code capacitor made the carry steps 18%
   larger (7.9 ns at ss_cold) through their off-state junctions. Each bit's
   switch is now 2^k copies of one device, so the junctions scale with the
   weight, and the steps vary by 8% or less.

DAMP ahead of STROBE
   DAMP rose 0.7 ns before STROBE fell. DAMP is now gated by STROBE itself.

Done latches flipping between time steps
   Static NAND done latches flipped, or settled half-way, during long time
   steps while their set input was idle, which made tN 10 to 50% short and
   gave 7 ns glitches on three PMOS codes. The done flags are now charge held
   on 20 fF MIM capacitors and cleared while FIRE is low.

Strobe delay following PCODE
   The strobe delay moved by 0.9 ns with PCODE and spread 2.4 times over the
   corners. It now starts from a clean edge after PON and detects a rising RC
   node, which spreads 2.1 times.

Slow threshold wake-up at ss_cold
   The charge-sharing switch took 2.9 us to wake the threshold at ss_cold. A
   4 um switch takes 40 ns, and the receiving capacitor is 2% larger to cancel
   that switch's gate coupling.

Short-channel leakage at ff_hot
   Short PMOS devices leaked 1 to 38 nA at ff_hot, 61 nW idle, and let the held
   threshold creep by 2 mV/us. Those devices are now longer, and the flags are
   set by NMOS devices.

3. Comparators and divider
==========================

Latch loading as offset
   The SR latch loaded each StrongARM output differently, depending on the
   state it held, which gave cmp_out 3 mV of offset. Two equal inverters now
   sit on each output ahead of the latch, in both comparators.

Kick on a floating node input
   The ZCS comparator's evaluation kick landed on the node-side attenuator
   input, which the weak multiplexer leaves nearly floating (740 kOhm through
   the storage transmission gate at 0.8 V, ss_cold). The offset was -46 mV. A
   0.8 pF hold capacitor on that input holds it. A copy of the multiplexer on
   the LX side was tried first and made LX lag by 130 ns at ss_cold.

Drains above the rail at evaluation
   The input pair drew part of its channel charge from the precharged drains,
   which rose up to 0.7 V above the rail (2.28 V at ff_hot). The drain
   precharge now releases later, after four inverters and with a wider
   precharge switch in cmp_out, after two inverters in cmp_zcs.

Kit delay cell aborting at ss
   sky130_fd_sc_hd__dlygate4sd3_1 aborts ngspice at the ss corner ("Dsub is
   negative", in its pfet_01v8_hvt of w = 0.42, l = 0.5). A 100 kOhm
   res_high_po with a 20 fF MIM capacitor gives the delay instead.

Delay inverters overshooting
   Long-channel inverters used as a delay overshot their rails by 0.25 to
   0.39 V, which took a terminal pair to 1.95 V. They were replaced by the same
   RC delay.

Latch mismatch at 1.2 V common mode
   On the rail path the ZCS latch's mismatch dominated, with a sigma of
   11.7 mV. The latch NMOS is now w = 4, l = 0.3 um and the pair w = 6,
   l = 0.5 um, which gives 4.9 mV.

Divider switch leakage
   The divider's top PMOS at l = 0.15 um leaked 79 nW at ff_hot. At w = 6,
   l = 0.35 um the divider takes 34.6 nW there.

Kickback unbalanced by the drawn input networks
   With cmp_out and the divider both extracted, the kickback read +0.42 to
   +0.45 mV, against +0.06 to +0.14 mV on the schematics. Magic adds the
   met3 to met4 overlap under a whole top plate to the MIM device, 35 fF at
   20 x 20 um, and a 513 um resistor drawn straight lumps its body
   capacitance at its ends, where the comparator's nine segments spread it.
   Both hold capacitors now reach their top plates through a met4 strap,
   and every divider unit is drawn as nine segments as the comparator's
   are, which gives +0.19 to +0.21 mV.

4. Controller
=============

ZCS reset racing the UP sample
   ZRST was first asserted at cycle 1 fall, the same edge at which the code
   registers sample UP. The clock-gate delay puts the code registers' edge
   after the reset's, so a cleared UP could be sampled. ZRST is now asserted at
   cycle 2 rise, half a cycle after the sample.

Missed clock edge in a gate-level run
   A transistor run of the controller's gate netlist at reltol = 1e-3 with a
   1 us step limit skipped clock edges, and the frame fell one or more cycles
   behind, with the trapezoidal rule and with Gear alike. The gate-level run
   stays at reltol = 1e-4, and the converter testbench fails it unless FIRE
   rises exactly once in the frame it measures, where the frame puts it.

Start length taken from the plan instead of the one-shot
   The first start mode took the one-shot's base capacitor as 24 units and
   the START floor as 40 ns. A block run gave 19 units and 96 ns at typical,
   so at ss (NCODE 5) the start ended with START still high and an on-time
   164 ns longer than the trimmed one. START is now set only below 19 units,
   and the start ends in the trimmed configuration for every NCODE.

Forward current on the first storage packets
   With the rail above regulation at release, the storage path's first
   packets at PMOS code 0 left 1.75 mA at turn-off with storage at 0.8 V, and
   the code steps removed only 0.09 mA each. The storage path now starts at
   half its INIT code, which leaves reverse current from 0.8 to 1.4 V.

Unknown FIRE at power-up
   Clearing the window registers at a clock edge, so that a reset during a
   packet would not cut it, left FIRE unknown until the second clock edge,
   and the transistor run from reset fired a packet at time zero. The
   registers kept their asynchronous reset. A reset that lands while FIRE is
   high is now held back until the CLK fall that ends FIRE, and a reset
   outside that window still clears them at once.

Flow stopped under a parallel sign-off
   With the sign-off configurations run side by side from make -j, the flow
   bench's call of the OpenROAD flow inherited -j and -k through MAKEFLAGS,
   and the flow's makefile stopped with no rule for 2_1_floorplan.sdc.
   flow/run.sh now clears the calling make's flags before it starts the
   flow.

Reset loop through the asynchronous clears
   The first deferral of a reset during FIRE gated the synchroniser's clear
   with FIRE's own rising-edge flop, which the synchroniser itself clears,
   and Yosys reported a logic loop through the asynchronous resets. A copy of
   that flop, which only a reset with CLK low clears, now holds the window.

Logic supply power on cells without junctions
   The logic run took the controller's cells from the kit's SPICE netlists,
   which give no transistor a junction area and hold none of the cells'
   wiring, and the unplaced gate netlist had no wire load. Row 6 read
   163 nW at typical with storage at 1.0 V, with the logic at 38 to 51 nW.
   The run now loads the kit's cells as Magic extracts them from the kit's
   GDS (flow/kit_cells.py) and puts an estimated wire load on every net. In
   the clean-clone CI run of commit 6c95989 the model bench at typical read
   38.5 nW on the kit's netlists, 80.6 nW on the extracted cells and 90.0 nW
   with the wire loads, and row 6 read 215.7 nW. Magic wrote the cells'
   capacitors in an order that changed from run to run, which moved row 6 by
   0.005 nW between CI runs; flow/kit_cells.py now writes them sorted.

5. Converter testbench
======================

Every clock edge counted twice
   The first co-simulation fed the kit-buffered clock to d_cosim through an
   adc_bridge with two thresholds. Between them the bridge gives an unknown
   level, and Icarus took 0 to X and X to 1 as two rising edges, so frames
   came every 160 us. The bridges now have one threshold, at half the rail.

Time reversal in the Icarus shim
   An analog time step rejected after a clock edge had reached Icarus made the
   shim report a time reversal. The controller now makes its own 100 kHz clock
   in the co-simulation wrapper, and a source with edges at every half period
   puts solver breakpoints on them.

Sub-nanosecond steps after every control edge
   Each supply pin's 1 nH with the on-chip capacitance formed a resonator of
   Q near 100 that rang for hundreds of nanoseconds after every control edge,
   and the trapezoidal rule made the kit's body-resistance nodes ring point
   to point. A two-frame run took 160 s. Damped decoupling on every supply pin
   (a MIM capacitor in series with about sqrt(L/C) of res_high_po) and Gear
   integration at reltol = 1e-3 bring it to about 60 s.

Operating point that never converged
   With the output comparator's latch held high, neither gmin nor source
   stepping found an operating point, and the first time point failed. Every
   converter run now starts from initial conditions on the large capacitors
   and the damping nodes, with no operating point, and the window of figures
   starts after the reset.

Logic power from ngspice's integral
   meas integ of the logic supply current gave -68 nW in one run, where the
   trapezoidal sum of the same samples gives 32 nW. The supply current is now
   written out and integrated by the testbench's own tested code.

Storage code search stuck at 0.8 V
   At storage 0.8 V the storage switch has too little gate drive to carry
   reverse current, so it commutates by itself and LX rings once the current
   reaches zero. Past that point the current at turn-off says nothing about the
   code, and a search that stepped by it stalled. The code search now doubles
   its step until UP changes sign and then bisects.

Converter run on unmerged fingers
   Magic extracts every finger of a switch as a device of its own, 2,007 in
   the power stage alone. The eight-packet run at typical with those devices
   was stopped after 16.8 CPU-minutes, against 3.1 on the schematic. The
   converter now simulates the drawn blocks from their extracted netlists with
   the parallel fingers of each device merged into one (flow/merge_fingers.py),
   which took 2.7 CPU-minutes with every wiring capacitor kept.

Figures read as missing their unit
   At the fast and cold range crossings the divider settles to under 1 uV and
   the switches leak a few pW, and signoff took settle_mv and leak_nw as
   printed in the wrong unit and left the rows unmeasured. Both benches now
   declare those figures as printed.

Logic run that doubled the testbench
   With the start mode the controller grew from 181 to 463 cells, and the
   converter's one-frame run of the gate netlist took 7.5 minutes of each
   corner and storage voltage in CI, which brought CI to 39 minutes. The
   testbench now takes the logic power from the model's run of the same
   netlist, which simulates only the cycles around FIRE and four counter
   cycles.

Model's storage start stalled at 0.8 V
   The model read every packet into storage at 0.8 V as UP, because its
   threshold came from the coupling measured at 1.0 V and the pinched switch
   could not carry enough reverse current to pass it. In the start mode the
   code ran to 127 and the start length back to 0, and VIN stayed near
   550 mV. A PMOS that stopped carrying before it was opened is now read as a
   fall, as the transistors answer.

Planted slips out of reach of the drawn blocks
   Once cmp_out and the divider were simulated from their layouts, the
   planted slips in their schematics moved no figure, and LVS does not
   compare resistor bodies, so a resistor typed wrong in a schematic passed.
   benches/resistors.py now compares every drawn resistor chain with the
   schematic. The divider's slip is aimed at it, the rail comparator's at
   LVS, and the circuit faults that move the model are planted in the
   one-shot, which is still simulated from its schematic.

6. Layout
=========

PMOS row cell read as a tap
   The power stage's PMOS rows are one cell placed eight times. Magic reads a
   p-diffusion in a cell with no n-well as a p-tap, which gave about 109,000
   overlap and spacing errors. The n-well is now drawn in the row cell too.

Dead time over 2 ns in the first drivers layout
   NOFF and PON ran 80 to 100 um across the first cut, and the dead time at
   ss_cold was 2.21 ns. The front ends of the PMOS chains now sit beside the
   MN gate sense, NOFF and SEL run over the NMOS row away from PON, and the
   chain devices carry met1 only under their buses, which gives 1.91 ns.

Shorts and opens from crossing landings
   po_3 was shorted to pmos_off by a met3 landing, and gn_3 went open when a
   drain bus was shortened under its riser. po_3 now runs on met4 under the
   sense column, and the riser starts inside the bus.

Implant gaps between neighbours
   Devices and rings of the same implant left gaps of 0.25 to 0.36 um, under
   the 0.38 um spacing rule. Same-type implants are merged across each row.

Dummies kept by LVS
   Dummy fingers of the ZCS input pair with drain and source on SRC and the
   gate on VSS stayed in the extracted netlist. Only a device whose drain,
   gate and source share one net is dropped, so the dummy gates are tied to
   SRC. Dummy attenuator units have both plates on VSS.

Primitive geometry
   A via1 on a 0.26 um source or drain strip needs the 0.085 um enclosure along
   the strip only, and a licon array must keep 0.08 um inside the ends of its
   li (li.5) at widths such as 1 and 2 um. The gate contact pad sat 0.12 um
   from the strips (met1.2). Each was mended in the primitive.
