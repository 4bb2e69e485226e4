.. ---------------------------------------------------------------------------
.. datasheet.rst  Datasheet of the osstegdrive converter IP
.. ---------------------------------------------------------------------------

=======================
osstegdrive datasheet
=======================

1. Description
==============

osstegdrive holds the power switches, gate drivers and conversion control of
a microwatt dual-path boost converter on SKY130. It matches a 600 mV, 20 kOhm
body-worn thermoelectric generator, regulates a 1.5 V rail for a duty-cycled
radio and sends the surplus to a storage capacitor of 0.8 to 1.4 V. Once per
frame of 32 cycles of a 100 kHz clock the NMOS switch MN stores one packet in
an external 22 uH inductor, and the rail switch MPO or the storage switch MPS
empties it into the node that the output comparator chose. Each PMOS on-time
is kept at zero-current switching by its own 7-bit code. Just after the PMOS
opens, the ZCS comparator sees whether LX rose (current was still flowing) or
fell, and the controller steps that path's code up or down by one.

The IP contains the blocks in the table below. Every control block is
supplied from the rail.

=============  ============================================================
Block          Contents
=============  ============================================================
power_stage    MN 2000/0.15 um, MPO 2000/0.25 um, MPS 6000/0.2 um with
               their wells on the rail, damping switch MD of 200 Ohm
drivers        tapered inverter chains, break-before-make sensed at the
               gates
cmp_zcs        3:4 MIM attenuators, node multiplexer, StrongARM with an
               LVT pair, reset between packets, DECIDED flag
cmp_out        StrongARM with an LVT pair comparing the divided rail with
               VREF
oneshot        RC ramps into binary-weighted MIM arrays for the NMOS and
               PMOS on-times, STROBE and DAMP, bias gated between packets,
               a packet once begun held to its end
divider        gated 4 MOhm res_high_po ladder, ratio 1/2
ctrl           frame timing, path select, one code per path, start from
               reset (synthesised from SystemVerilog)
=============  ============================================================

2. Ports
========

The IP's pins are listed below. The analog core is available on its own
(osstegdrive_core) with one supply pin per block, for power accounting.

================  =========  ================================================
Pin               Type       Function
================  =========  ================================================
VIN               power      generator node, 220 nF to VSS outside
LX                power      switch node, inductor to VIN outside
VOUT              power      regulated rail, 47 nF outside
VSTO              power      storage, 0.8 to 1.4 V
VSS               ground     ground
VDD               supply     control supply, tied to VOUT at the chip level
VREF              input      0.75 V reference for the rail comparator
CLK               input      100 kHz clock, running during reset
RST_N             input      asynchronous reset, active low
COLD              input      high: start from reset with the start mode
                             (section 3.5); low: load the INIT codes
NCODE[4:0]        input      NMOS on-time trim, 460 ns + 19 ns x NCODE
                             nominal
INIT_OUT[6:0]     input      rail PMOS code loaded at reset with COLD low,
                             96 ns + 5 ns x code nominal
INIT_STO[6:0]     input      storage PMOS code loaded at reset with COLD
                             low; half of it starts the storage path with
                             COLD high
================  =========  ================================================

3. Operation
============

3.1 Frame
---------

The controller divides CLK by 32. The divider is enabled and the rail
comparator decides at the end of each frame, and SEL then takes its answer
HI: a packet goes to storage when the divided rail is above VREF, otherwise
to the rail. At cycle 1 the controller raises FIRE, and the one-shot turns MN
on for tN, waits for the drivers to confirm MN is off, turns the chosen PMOS on
for tP and fires STROBE into the ZCS comparator. As soon as the comparator
has decided (its DECIDED output), the one-shot closes MD, which ties LX to
VIN until the next packet, so the ring of the inductor with the LX
capacitance is damped before it can swing below ground. Half a cycle later
the controller samples UP and steps that path's PMOS code.

3.2 Zero-current switching
--------------------------

With MN on, the inductor current rises to Ipk = VIN x tN / L. With the PMOS
on, it falls at (Vnode - VIN) / L and reaches zero after
tP = tN x VIN / (Vnode - VIN). A PMOS that opens early leaves current that
lifts LX above the node, and one that opens late lets the current reverse,
so LX falls. The ZCS comparator compares 0.75 (LX - Vnode) with zero a few ns
after the PMOS opens, and the code settles to a one-step dither around the
matched tP. Each path keeps its own code, because Vnode differs.

3.3 Input matching
------------------

A converter that fires once per frame in discontinuous conduction presents
the input resistance

.. math::

   R_{in} = \frac{2L\,(1 - V_{IN}/V_{node})}{t_N^2\, f}

where f is the frame rate (3.125 kHz). NCODE is trimmed once, at 27 C and
1.5 V, so that R_in equals the generator's 20 kOhm at VIN = 300 mV for the
nominal mix of packets (1 uW load, storage at 1.0 V). This gives tN = 713 ns.

3.4 Reset
---------

RST_N is asynchronous. Asserted while FIRE is low, it clears the controller
at once. Asserted while FIRE is high, that is during a packet, it takes
effect at the CLK fall that ends FIRE, so the packet finishes with its own
path and codes: FIRE, BIAS_EN, SEL, PCODE, NSHOT and START hold until then,
and the packet is over about 1.5 us after FIRE rises. The one-shot also
finishes a packet that FIRE has started, with its bias, whatever FIRE does
afterwards. The controller leaves reset on the third CLK rise after RST_N
rises. CLK must run during reset.

3.5 Start from reset
--------------------

With reset held and the generator connected, VIN charges to 600 mV. With COLD
high each path starts with a short NMOS on-time (the one-shot's START input
removes its base capacitor) and a short PMOS code, and lets both grow,
steered by its own ZCS decisions, until the NMOS on-time reaches the trimmed
one. VIN then falls from 600 mV as fast as the packets grow. The rail path
starts with a pair matched to 600 mV into a 1.3 V rail, the storage path at
half of INIT_STO. In the model the start took 61 frames at ss_cold, 90 at tt
and 150 at ff_hot (20 to 48 ms), until both paths had left the start mode
(model bench, CI run of commit 6c95989).
The osstegdrive start from reset document gives the sequence, its review and
the transistor runs of the first packets.

4. Choice of the 1.5 V rail
===========================

The rail supplies every control block and holds the PMOS wells, so it sets
both the control power and the voltage limits of the switch node.

* The PMOS wells must sit above every node they switch into. Storage reaches
  1.4 V, so the rail must exceed it by enough to keep the drain junction of
  MPS off.
* LX rises to the node plus the overshoot of the dead time before STROBE, and
  every device terminal pair must stay within 1.95 V. A 1.5 V rail leaves
  0.45 V for the overshoot. A 1.8 V rail would leave 0.15 V.
* Gate-drive energy goes as the square of the supply. Every packet switches
  MN and one PMOS, 4,000 to 8,000 um of gate, so 1.5 V instead of 1.8 V saves
  about 30% of the drivers' power, while MN with 1.5 V of gate drive still
  meets the conduction budget.
* The kit's 1.8 V devices and standard cells keep the frame timing and the
  2 ns dead time at the slow corner down to 1.4 V.
* Divided by 2, the rail lands at 0.75 V, inside the input range of the
  StrongARM with its LVT pair.

5. Loss equation behind the NMOS on-time
========================================

With the input held at VIN by the matching condition of section 3.3, the
NMOS on-time and the frame rate are tied by tN = sqrt(2L(1 - VIN/Vnode) /
(f Rs)), so tN and Ipk go as f^-1/2. The losses of one second then split
into three kinds.

.. math::

   P_{loss}(f) = \underbrace{\tfrac{1}{3} f\, I_{pk}^2
       \left[(R_N + R_L)\, t_N + (R_P + R_L)\, t_P\right]}_{\propto f^{-1/2}}
     + \underbrace{f\,\left(E_{gate} + E_{LX} + E_{packet}\right)}_{\propto f}
     + P_{static}

The first term is conduction in MN, the PMOS and the inductor, with
Ipk = VIN tN / L and tP = tN VIN / (Vnode - VIN). The second holds the energy
that every packet costs whatever its size: gate charge of MN, MPO or MPS and
MD, the charge of LX (about 12 pF) and the dead time, and the one-shot,
comparators and divider, which run once a frame. The third is leakage and the
frame counter, which runs from the 100 kHz clock.

Writing the first two terms as A f^-1/2 + B f, the total is lowest at
f* = (A / 2B)^2/3. The budgets of the architecture give about 370 nW of
conduction (MPS drop included, storage at 1.0 V) and about 280 nW that scale
with the frame rate at f = 3.125 kHz, which puts f* at about 0.76 f. The loss
at f is then within 2% of the lowest, so the frame of 32 clock cycles and
the tN of 713 ns that matching demands at that rate are kept. A faster frame
would need a shorter tN, and the per-packet energy would take over.

The model bench at typical with storage at 1.0 V, in the clean-clone CI run
of commit 6c95989, puts 163 nW in the PMOS, 35 nW in the inductor, 32 nW in
MN and 54 nW in the LX charge, with 220 nW of control power, 90 nW of it in
the logic, and an efficiency of 89.8%. The logic's figure comes from its gate
netlist on the kit's cells extracted from layout, with an estimated load on
every net for the wiring of the unplaced netlist; the clock-tree and hold
buffers that the flow adds are not in it.

6. Electrical characteristics
=============================

The table below was made by doc/results.py from the CI run named in it. The
source column says where each figure comes from: the extracted layouts of
power_stage, drivers, cmp_zcs, cmp_out and divider with the one-shot as a
schematic, the schematic alone, the model, or the controller's RTL and its
flow.

.. characteristics: generated by doc/results.py, do not edit

Run: the clean-clone CI run of commit 6c95989 (.ci/run, 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 40 16 9 6 14 15

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Where
     - Source
   * - 1. Converter input, average over eight packets, after one trim at 27 C and 1.5 V
     - at least 260, at most 340
     - 319.25
     - mV
     - ss_cold vsto=1.4
     - extracted, one-shot schematic
   * - 2. Power into output plus storage, less control power (50% of 4.5 uW)
     - at least 2.25
     - 3.4362
     - uW
     - ss_cold vsto=0.8
     - extracted, one-shot schematic
   * - 3. Regulated output, lowest, 1 uW load, storage at 1.0 V
     - at least 1.44
     - 1.4928
     - V
     - ff_hot vsto=1.0
     - extracted, one-shot schematic
   * - 3. Regulated output, highest, 1 uW load, storage at 1.0 V
     - at most 1.56
     - 1.5149
     - V
     - ff_hot vsto=1.0
     - extracted, one-shot schematic
   * - 4. Inductor current at each PMOS turn-off, share of peak, at the settled codes
     - at most 10
     - 7.6502
     - %
     - ff_hot vsto=1.4
     - extracted, one-shot schematic
   * - 5. Output comparator threshold at the divided node, before trim, three sigma, schematic mismatch
     - at least -12, at most 12
     - -7.9055
     - mV
     - ff_hot, 3sigma of 30 samples
     - extracted
   * - 6. Control, driver and logic power from the rail
     - at most 400
     - 215.66
     - nW
     - tt vsto=1.0
     - extracted, one-shot schematic
   * - 7. Model efficiency against the transistors, points
     - at most 5
     - 0.39581
     - points
     - tt vsto=1.0
     - model against extracted
   * - PMOS on-time code step, largest
     - at most 10
     - 7.2827
     - ns
     - ss_cold
     - schematic
   * - Whole circuit on transistors: packets fired, steered and delivered, of eight, at typical
     - at least 8
     - 8
     - 
     - tt vsto=1.0
     - extracted, one-shot schematic
   * - Whole circuit on transistors: packets fired, steered and delivered, of eight
     - at least 8
     - 8
     - 
     - tt vsto=0.8
     - extracted, one-shot schematic
   * - Controller: self-checking bench and reset test in Icarus, failures
     - at most 0
     - 0
     - 
     - tt
     - RTL and its flow
   * - Controller through the kit's OpenROAD flow: routing and DRC violations
     - at most 0
     - 0
     - 
     - tt
     - RTL and its flow
   * - Controller: worst setup slack at slow and fast corners, 5% derate
     - at least 0
     - 2981.9
     - ns
     - tt
     - RTL and its flow
   * - Controller: worst hold slack at slow and fast corners, 5% derate
     - at least 0
     - 0.158
     - ns
     - tt
     - RTL and its flow
   * - Stretch: efficiency from a 300 mV source, on the model
     - at least 35
     - 73.801
     - %
     - tt
     - model
   * - Converter input equilibrium implied by the run's own charge per packet
     - at least 260, at most 340
     - 317.86
     - mV
     - ss_cold vsto=1.4
     - extracted, one-shot schematic
   * - Paths whose on-time code settled in one-frame runs before the eight-packet run
     - at least 2
     - 2
     - 
     - tt vsto=0.8
     - extracted, one-shot schematic
   * - Storage at 1.0 V: packets go to both the rail and storage
     - at least 2
     - 2
     - 
     - tt vsto=1.0
     - extracted, one-shot schematic
   * - LX highest from FIRE to STROBE
     - at most 1.95
     - 1.6347
     - V
     - ff_hot vsto=1.4
     - extracted, one-shot schematic
   * - LX lowest over the whole eight-packet window
     - at least -0.3
     - -0.014405
     - V
     - ff_hot vsto=0.8
     - extracted, one-shot schematic
   * - LX highest over the whole eight-packet window
     - at most 1.95
     - 1.6214
     - V
     - ff_hot vsto=1.4
     - extracted, one-shot schematic
   * - Largest voltage across a terminal pair of MN, MPO, MPS, MD and the drivers' output stages, whole window
     - at most 1.95
     - 1.622
     - V
     - ff_hot vsto=1.4
     - extracted, one-shot schematic
   * - Damping switch gate past VIN + 0.2 V after the ZCS decision and UP, least margin
     - at least 0
     - 0.65946
     - ns
     - ff_hot vsto=0.8
     - extracted, one-shot schematic
   * - RST_N asserted during NON and during PON of a storage packet: LX lowest
     - at least -0.3
     - -0.01559
     - V
     - tt vsto=1.0
     - extracted, one-shot schematic
   * - RST_N asserted during NON and during PON of a storage packet: LX highest
     - at most 1.95
     - 1.1701
     - V
     - ff_hot vsto=1.0
     - extracted, one-shot schematic
   * - RST_N asserted during NON and during PON of a storage packet: largest terminal pair
     - at most 1.95
     - 1.6098
     - V
     - ff_hot vsto=1.0
     - extracted, one-shot schematic
   * - RST_N asserted during NON and during PON of a storage packet: energy against the same packet without it
     - at most 5
     - 0.37744
     - %
     - ff_hot vsto=1.0
     - extracted, one-shot schematic
   * - Dead time from MN off to PMOS on, worst of both paths
     - at most 2
     - 1.805
     - ns
     - ss_cold vsto=1.4
     - extracted
   * - Dead time from MN off to PMOS on, smallest (negative is overlap)
     - at least 0
     - 0.7183
     - ns
     - ff_hot vsto=1.4
     - extracted
   * - LX highest before the PMOS takes the current, single packet
     - at most 1.95
     - 1.7027
     - V
     - ff_hot vsto=0.8
     - extracted
   * - Storage switch drop at 9.5 mA, storage at 1.0 V (250 nW budget)
     - at most 100
     - 96.585
     - mV
     - ss_cold vsto=1.0
     - extracted
   * - Storage switch drop at 9.5 mA, storage at 0.8 V (900 nW budget)
     - at most 300
     - 280.8
     - mV
     - ss_cold vsto=0.8
     - extracted
   * - Leakage of the switches between packets, typical (30 nW budget with drivers and logic)
     - at most 30
     - 0.082561
     - nW
     - tt
     - extracted
   * - Leakage of the switches between packets (800 nW budget at ff_hot with drivers and logic)
     - at most 800
     - 2.3804
     - nW
     - ff_hot
     - extracted
   * - Output comparator kickback, difference between its inputs
     - at least -0.5, at most 0.5
     - 0.2094
     - mV
     - ff_hot
     - extracted
   * - ZCS comparator offset at its gates, rail path, three sigma
     - at least -30, at most 30
     - 24.891
     - mV
     - tt, 3sigma of 30 samples
     - extracted
   * - ZCS comparator offset at its gates, storage path at 0.8 V, three sigma
     - at least -30, at most 30
     - -15.428
     - mV
     - tt, 3sigma of 30 samples
     - extracted
   * - ZCS comparator decision for 20 mV at its gates, worst polarity and path
     - at most 3
     - 2.45
     - ns
     - ss_cold
     - extracted
   * - ZCS comparator, worst voltage across any device terminal pair, LX over 0 to 1.95 V
     - at most 1.95
     - 1.7895
     - V
     - ff_hot
     - extracted
   * - ZCS comparator input common mode at the decision, lowest
     - at least 0.6
     - 0.61404
     - V
     - ff_hot
     - extracted
   * - ZCS comparator input common mode at the decision, highest
     - at most 1.3
     - 1.1959
     - V
     - ff_hot
     - extracted
   * - Divided rail, error 10 us after DIV_EN rises
     - at most 0.5
     - 0.1484
     - mV
     - ss_cold
     - extracted
   * - Divider ratio error against 1/2
     - at least -0.1, at most 0.1
     - -0.050929
     - %
     - ss_cold
     - extracted
   * - PMOS on-time code step, smallest (positive is monotonic)
     - at least 0
     - 3.5222
     - ns
     - ff_hot
     - schematic
   * - NMOS on-time at NCODE 0, 3% under 713 ns or less
     - at most 692
     - 580.4
     - ns
     - ss_cold
     - schematic
   * - NMOS on-time at NCODE 31, 3% over 713 ns or more
     - at least 734
     - 797.41
     - ns
     - ff_hot
     - schematic
   * - NMOS on-time drift from its 27 C, 1.5 V trim over temperature and a 1.44 to 1.56 V rail
     - at least -5, at most 5
     - 2.7023
     - %
     - ff_hot
     - schematic
   * - PMOS on-time step across each major carry of the code, smallest (positive is monotonic)
     - at least 0
     - 3.6229
     - ns
     - ff_hot
     - schematic
   * - One-shot with FIRE and BIAS_EN cleared in NON or in PON: on-time change against the whole packet
     - at most 1
     - 0.01
     - ns
     - tt
     - schematic
   * - One-shot threshold ready after BIAS_EN rises
     - at most 5000
     - 39.869
     - ns
     - ss_cold
     - schematic
   * - Model, 1 s of frames at 600 mV, 1 uW load, storage from 1.0 V: rail lowest
     - at least 1.44
     - 1.4925
     - V
     - ff_hot
     - model
   * - Model, 1 s of frames at 600 mV, 1 uW load, storage from 1.0 V: rail highest
     - at most 1.56
     - 1.518
     - V
     - ss_cold
     - model
   * - Model, rail load stepped from 1 uW to 3 uW and back: rail lowest
     - at least 1.44
     - 1.4835
     - V
     - ff_hot
     - model
   * - Model, rail load stepped from 1 uW to 3 uW and back: rail highest
     - at most 1.56
     - 1.5185
     - V
     - ss_cold
     - model
   * - Model, start from reset with COLD high, the input at 600 mV and the rail at 1.495 V: rail highest
     - at most 1.56
     - 1.5235
     - V
     - ss_cold
     - model
   * - Model, start from reset with COLD high: LX at STROBE after the worst forward turn-off, estimate
     - at most 1.95
     - 1.6953
     - V
     - ss_cold
     - model
   * - Model, start from reset with COLD high: frames until both paths have left the start mode
     - at most 300
     - 150
     - 
     - ff_hot
     - model

.. characteristics end

7. Switch-node ratings
======================

At the settled codes, LX stays within -0.3 to 1.95 V over the whole frame,
and every terminal pair of MN, MPO, MPS, MD and the drivers' output stages
stays within 1.95 V. A packet that ends with about 1 mA of forward current,
as one whose PMOS code is two or three steps short of its settled value
does, takes LX and the PMOS terminal pairs past 1.95 V before MD closes.
Before STROBE, LX stays within 0 to 1.95 V, because the dead time is
at most 2 ns. After the PMOS opens, MD closes within a few ns of the ZCS
decision and overdamps the ring, so LX settles to VIN without swinging
below ground. The converter testbench checks both ratings over its whole
eight-packet window at every corner and storage voltage, a window that
starts from codes confirmed at the run's own input, and the
reset_in_packet testbench over a packet in which RST_N is asserted (rows
lx_low, lx_high, terminal_pairs and reset_lx_low, reset_lx_high,
reset_terminal_pairs in section 6).

8. Limits of operation
======================

The IP is specified over 0 to 70 C with the rail at 1.44 to 1.56 V in steady
state and storage at 0.8 to 1.4 V. The conditions below bound it further.

* Storage must stay below VOUT. Above it the drain junction and then the
  channel of MPS conduct into the rail.
* There is no cold start. The rail must be at least 1.2 V when reset is
  released, which the start mode lifts back to regulation.
* INIT_OUT and INIT_STO must both be the codes settled at the operating
  input, INIT_STO for the expected storage voltage. Codes a few steps short
  of them take LX past 1.95 V until the search has caught up. With COLD
  high, half of INIT_STO starts the storage path, and a code set for 1.4 V
  with storage at 0.8 V leaves about 1.3 mA at the first turn-offs.
* A load above the harvested power sends every packet to the rail and lets
  the rail sag.
* A packet that ends early lifts LX until MD closes, a few ns after the ZCS
  decision. Forward current of more than about 1 mA at turn-off takes LX
  past 1.95 V on the way.
* With COLD high the start from reset keeps LX above -0.3 V only with VIN
  near 600 mV and the rail near 1.3 V at release. With VIN at 600 mV and
  the rail at 1.52 V, LX fell to -0.56 V at ss_cold; with VIN at 300 mV, to
  -0.51 to -0.61 V (osstegdrive start from reset, section 6). With COLD
  low, the model's first packet from VIN at 600 mV takes LX to 2.2 V
  (Converter model, section 5). A start that is safe for any VIN between
  VOC/2 and VOC is not built.

9. Curves
=========

9.1 Efficiency
--------------

Net efficiency from the model at typical against the generator's
open-circuit voltage and the storage voltage (doc/plot_model.py, model bench
at typical in the clean-clone CI run of commit 6c95989).

.. image:: model_efficiency.png

9.2 One packet
--------------

LX and the inductor current of one packet to each node, from the
extracted transistors at typical with storage at 1.0 V, in the CI run of
commit 9a67919 (doc/plot_packet.py). MD closes a few ns after the PMOS
opens, and LX settles to VIN without swinging below ground.

.. image:: packet.png

9.3 Start from reset
--------------------

VIN, the rail and the PMOS codes from reset with COLD high, from the model
at typical (doc/plot_model.py, model bench at typical in the clean-clone CI
run of commit 6c95989).

.. image:: model_start.png

9.4 Layout
----------

The drawn blocks, rendered from the GDS that their scripts in layout/ write.

.. image:: layout_power_stage.png
.. image:: layout_drivers.png
.. image:: layout_cmp_zcs.png
.. image:: layout_cmp_out.png
.. image:: layout_divider.png
