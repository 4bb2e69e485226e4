.. ---------------------------------------------------------------------------
.. startup.rst  Start from reset with the input charged
.. ---------------------------------------------------------------------------

==============================
osstegdrive start from reset
==============================

1. Design
=========

Reset is held while the generator is connected, so the input capacitor
charges to the open-circuit voltage of 600 mV and the rail holds what it had
(1.495 V in the worst case below). The trimmed NMOS on-time of 713 ns would
then peak at 19.4 mA, twice the steady-state packet, and the initial PMOS codes
suit 300 mV. The rail PMOS would open with about 12 mA still flowing, LX would
pass 1.95 V before STROBE, and the rail would gain 60 to 80 mV in one packet.
A shorter fixed NMOS on-time does not help, because the input resistance rises
as 1/tN^2 and the input then stays far above 300 mV.

The controller therefore starts each path with both on-times short and lets
them grow together, steered by the path's own ZCS decisions. The packet never
ends far from zero current, so the input falls from 600 mV as fast as the
packets grow and no faster. A path leaves the start when its NMOS on-time has
reached the trimmed one, and from then on it searches its PMOS code as in
normal operation.

2. NMOS start length
====================

The one-shot's START input switches out its base capacitor. With START high
the NMOS on-time is set by the binary capacitors and the ramp node's own
capacitance. A block run of the one-shot (schematic, 27 C, 1.5 V) gave the
figures below, with tN = floor + unit x L for START high and base + unit x
NCODE for START low.

=======  ==========  ==========  ==========  ==========  ==============
Corner   Floor       Unit, START Base        Unit        Base in units
=======  ==========  ==========  ==========  ==========  ==============
tt       96.3 ns     19.4 ns     458.8 ns    19.07 ns    18.8
ss       123.4 ns    25.6 ns     576.9 ns    25.1 ns     17.9
ff       72.0 ns     14.1 ns     351.5 ns    13.85 ns    20.0
=======  ==========  ==========  ==========  ==========  ==============

The base capacitor is worth 19 unit capacitors, so the controller's 6-bit
start length L maps onto the one-shot as the next table shows. The NMOS
on-time is then a continuous function of L, with a step of at most one unit
where START changes.

=============  =====  ===========  ===========================
Start length   START  NCODE bus    NMOS on-time
=============  =====  ===========  ===========================
0 to 18        1      L            floor + L units
19 to 50       0      L - 19       base + (L - 19) units
=============  =====  ===========  ===========================

A path leaves the start when L reaches 19 + NCODE, where the one-shot is in
exactly its trimmed configuration, so the hand-over has no step in tN at any
corner and any NCODE.

3. Sequence
===========

The pin COLD chooses the start. With COLD low the controller loads INIT_OUT and
INIT_STO after reset and searches as before, which suits a restart with known
codes. With COLD high each path starts in the start mode with the pair of
codes in the table below.

============  ============  ====================  ===========================
Path          Start length  PMOS code             Matched at 600 mV into
============  ============  ====================  ===========================
rail          8             24                    a 1.3 V rail
storage       0             INIT_STO / 2          storage near its INIT_STO
============  ============  ====================  ===========================

The rail pair matches 600 mV into a 1.3 V rail, where a 15 ms reset from
steady state leaves it, because the 1 uW load drains 47 nF by 14 mV/ms while
the input recharges. Both on-times come from the same resistor and capacitor
types, so the pair matches at every corner. The storage voltage is not known
to the controller. INIT_STO is the settled code for the expected storage
voltage at 300 mV, and half of it, with the shortest start length, leaves
reverse rather than forward current from 0.8 to 1.4 V.

At the code-update edge of each frame the selected path moves as follows
while it is in the start mode.

================================  ==========================================
Decision of the packet            Action
================================  ==========================================
UP, PMOS code below 127           PMOS code up by 1
UP, PMOS code at 127              start length down by 1 (not below 0)
not UP, start length below end    start length up by 1
not UP, start length at end       path leaves the start mode
================================  ==========================================

Path select, the frame and the comparators are unchanged. START and the
NCODE bus follow SEL exactly as PCODE does, so they change only between
packets.

Each step bounds the current that the next packet can leave at turn-off. A
start length step adds VIN x 19 ns / L of forward current (0.5 mA at 600 mV),
and a code step of 5 ns adds (Vnode - VIN) x 5 ns / L of reverse current
(0.25 mA with storage at 1.4 V). The code moves by one step, as in normal
operation, which makes the start about a third longer than with steps of
two. Reverse current is preferred to forward
current wherever the starting pair cannot match, because forward current at
turn-off charges LX towards its 1.95 V limit, while reverse current is taken
up by MD, which closes on the ZCS decision. The runs of section 6 show how
far LX falls when it does.

4. Expected figures
===================

A frame-by-frame estimate with ideal switches, the one-shot times of section
2 and the converter testbench's outside parts (1.3 uW drawn from the rail)
gives the figures below over storage at 0.8, 1.0 and 1.4 V and a rail of
1.2 to 1.56 V at reset release. It is a design estimate, not a result of the
project's model or of a transistor run.

======================================  =========  =========  =========
Figure                                  ff         tt         ss
======================================  =========  =========  =========
Forward current at turn-off, worst      0.77 mA    0.97 mA    1.21 mA
Reverse current at turn-off, worst      4.4 mA     5.1 mA     5.4 mA
Rail after 10 frames from 1.30 V        1.35 V     1.43 V     1.52 V
Rail, highest, release at most 1.52 V   1.526 V    1.531 V    1.537 V
Frames until both paths left start      121-132    78-91      52-66
Input when both had left                0.28-0.31  0.29-0.32  0.30-0.34 V
======================================  =========  =========  =========

The worst forward current comes with the rail at 1.2 V at release, the
lowest that the IP supports, and the worst reverse current with storage at
1.4 V. The start takes 17 to 42 ms. Without the start mode the same estimate
gives 12 to 13 mA of forward current at turn-off and a rail of 1.59 to
1.60 V.

5. Checks
=========

The model runs the whole start at every corner with the one-shot's start
lengths from its own block run, and reports the current at each turn-off, LX
before STROBE and the rail. The transistor runs from reset (make startup,
outside CI) check LX over each packet's first 5 us from FIRE, which holds
the PMOS turn-off, STROBE, DAMP and the ring after it, the current at each
PMOS turn-off and VOUT over the first ten packets of each release in the
table below, all with COLD high.

==========  ===========  ==========  ========================================
Case        VIN          Rail        Purpose
==========  ===========  ==========  ========================================
vin600      600 mV       1.52 V      a long reset, first packets to storage
vin600_low  600 mV       1.30 V      a long reset from steady state
vin300      300 mV       1.52 V      a short reset
init14      600 mV       1.52 V      storage at 0.8 V, INIT_STO set for 1.4 V
==========  ===========  ==========  ========================================

6. Transistor runs from reset
=============================

`make startup` at commit 64a6df9 ran the converter testbench from each
release for ten frames, at typical, ss_cold and ff_hot with storage at 1.0 V
and at 0.8 V, on the five drawn blocks extracted and the one-shot as a
schematic. The INIT codes were the converter model's settled codes at that
corner and storage voltage, and for init14 the model's storage code at
1.4 V. The table below gives, for each case, LX lowest and highest over
the packets' spans and the worst reverse current at turn-off, each the
worse of the two storage voltages (init14 ran at 0.8 V only).

===========  ========  ========  ========  ========  ========  ========  ========  ========  ========
Case         tt LX     tt LX     tt rev.   ss LX     ss LX     ss rev.   ff LX     ff LX     ff rev.
             lowest    highest   mA        lowest    highest   mA        lowest    highest   mA
===========  ========  ========  ========  ========  ========  ========  ========  ========  ========
vin600       -0.056    1.575     2.32      -0.558    1.567     3.28      -0.063    1.595     1.64
vin600_low   -0.005    1.532     0.53      -0.286    1.670     1.61      -0.019    1.447     0.38
vin300       -0.571    1.567     6.78      -0.611    1.562     8.93      -0.513    1.572     5.05
init14       -0.056    1.576     2.26      -0.547    1.567     3.20      -0.063    1.596     1.63
===========  ========  ========  ========  ========  ========  ========  ========  ========  ========

Forward current at turn-off stayed at or below 0.53 mA in every run, LX at
or below 1.67 V, the rail at or below 1.524 V, and the rail gained 149 mV
(tt), 218 mV (ss_cold) and 60 mV (ff_hot) over ten frames from 1.30 V.

The start keeps LX within its -0.3 V rating only where VIN at release suits
the first pairs. With VIN at 300 mV, LX fell to -0.51 to -0.61 V, and at
ss_cold every one of the ten packets ended in reverse current, 1.8 mA on the
storage packets and 5 to 9 mA on the rail packets. With VIN at 600 mV and
the rail at 1.52 V, the rail packets, whose first pair is matched to a 1.3 V
rail, left 3.0 to 3.3 mA at ss_cold and took LX to -0.56 V, while MD held
the 2.3 mA of typical and the 1.6 mA of ff_hot above -0.07 V. A start that
is safe for any VIN from VOC/2 to VOC is therefore not built. The PMOS on-
time cannot be shorter than 72 to 123 ns over the corners, so no first pair
ends near zero current both at 300 and at 600 mV, and a safe start needs VIN
to be known or a shorter PMOS timer for the start. It stays open in
signoff/pending (start_any_vin). The rows of benches/startup.toml on LX,
startup_lx_low and startup_lx_high, are missed in these runs, and the others
are met. Each ten-frame run took 4.3 to 5.4 CPU-minutes, and the testbench
13 to 19 CPU-minutes for one corner and storage voltage, too long for CI.
