.. ---------------------------------------------------------------------------
.. model.rst  Converter model: equations, parameters and records
.. ---------------------------------------------------------------------------

===============
Converter model
===============

1. Design
=========

The converter model (package model/) computes each packet of the converter
from its equations, with every parameter taken from block runs that its own
code makes at the corner of the testbench that calls it. The runs include
the corner's model header and the listed cells, extracted where they are
drawn, and run ngspice on one thread. The parts outside the IP (generator,
inductor, capacitors, frame rate and load) are held in one dataclass,
Outside. The model bench (benches/model.py) prints its figures, and the
converter bench makes the same block runs in its own folder to start its
transistor runs and to compare the model's efficiency with its own.

The block runs and what each gives the model are listed below.

========================  =========================================================
Block run                 Parameters
========================  =========================================================
oneshot, 27 C, 1.5 V      NCODE trim nearest the matched on-time
oneshot, corner           tN at the trim, the PMOS code table (superposed from one
                          run per bit), the START table at codes 0, 1, 2, 4, 8, 16
                          and 31, the PON to STROBE delay, energy a frame
power_stage               drop of MN, MPO and MPS against current (MPS at storage
                          0.8 to 1.4 V), the PMOS well diode, leakage between
                          packets, LX capacitance from a 1 V/ns ramp
drivers with power_stage  gate-drive energy a packet for each path, idle power,
                          coil timing beyond the NON and PON widths, PMOS turn-off
                          delay, LX coupling at STROBE with no current
cmp_out with divider      rail threshold (14-step search), energy a frame of the
                          comparator and the divider, noise between the gates
cmp_zcs                   threshold at LX for each path (storage at 0.8 and
                          1.4 V), energy a frame, noise between the gates
ctrl gate netlist         supply power from the four cycles around FIRE and two
                          counter cycles, scaled to a frame, on the kit's cells
                          extracted from layout with estimated wire loads
========================  =========================================================

2. Packet equations
===================

A packet is integrated over current rather than time, because every switch
is a drop against current from its block run. With R the coil and the three
package pins in the path, the NMOS phase is dt = L di / (Vin - R i - V_MN(i))
and its peak is where the running time reaches the NMOS on-time. As LX rises,
the coil gives C_LX Vnode^2 / 2 to the LX capacitance. The PMOS phase is
dt = L di / (Vnode - Vin + V_P(i) + R i), which runs through zero current into
reverse if the PMOS on-time exceeds it. A PMOS whose reverse current pulls LX
more than 0.3 V below its node is taken as pinched off, and its current then
stays where it stopped. This is the self-commutation of the storage switch at
0.8 V. Current left at turn-off lifts LX onto the PMOS well diode and flows
into the rail, so a storage packet that ends early also charges the rail.

The losses of one packet follow from the same integrals, as listed below.

=========  ==============================================================
Loss       Equation
=========  ==============================================================
coil       integral of R i^2 dt over both phases
nmos       integral of V_MN(i) i dt
pmos       integral of V_P(i) i dt
diode      integral of V_well(i) i dt after a forward turn-off
lx         C_LX ((Vend - Vin)^2 + Vin^2) / 2, damping and the next NMOS edge
residual   L i_off^2 / 2 after a reverse turn-off
mismatch   VOC^2 / 4 Rs less (VOC - Vin) Vin / Rs
control    one-shot, comparators, divider, drivers, logic and leakage
=========  ==============================================================

The NMOS and PMOS conduction times are the one-shot's NON and PON widths plus
the coil timing found in the drivers run. The input sags by Q / CIN during a
packet and recovers towards VOC over the frame, so a packet flows at the
input's mean over the frame.

3. Search, comparators and noise
================================

The ZCS comparator answers UP when LX at STROBE lies above the node by more
than its threshold at LX. LX moves by the coupling of the PMOS gate edge plus
i t / C_LX, where t runs from the PMOS opening to STROBE, so UP is set for a
turn-off current above (threshold - coupling) C_LX / t. The search settles on
the lowest code that answers DOWN and then alternates with the code below, so
a packet of each stands for the path in steady state. The rail sits at the
threshold of the output comparator, which takes in the divider's ratio and
the comparator's offset.

Comparator noise is an estimate from .noise, because ngspice has no periodic
noise analysis. It is the noise integrated between each comparator's two gates
with the comparator idle: for cmp_out with the divider enabled and the
reference through its 10 kOhm, for cmp_zcs with its reset switches closed, as
they are just before they open. This is the sampled noise of the input
networks. The noise of the StrongARM devices during evaluation is not
included. The frame records draw both noises from a fixed seed.

4. Results at typical
=====================

The figures of this section come from the model and converter benches at
typical (tt, 27 C) in the clean-clone CI run of commit 6c95989, the converter
on the five drawn blocks extracted with the one-shot as a schematic. The
model bench gave the figures below, with the generator at 600 mV behind
20 kOhm and a 1 uW load.

===============================  ========  ========  ========
Figure                           0.8 V     1.0 V     1.4 V
===============================  ========  ========  ========
input equilibrium (mV)           305.3     307.0     316.4
packets to the rail (share)      0.31      0.31      0.29
settled codes, rail and storage  14, 41    14, 37    15, 20
net power (uW)                   3.55      4.04      4.14
efficiency (%)                   78.9      89.8      92.0
===============================  ========  ========  ========

The losses with storage at 1.0 V are listed below. Control holds 90 nW of
logic power, from the gate netlist on the kit's cells extracted from layout
with estimated wire loads.

===========  ========
Loss         nW
===========  ========
control      219.7
pmos         163.0
lx           53.8
coil         35.4
nmos         32.2
mismatch     2.5
diode        1.4
residual     0.0
===========  ========

The long records at typical gave the figures below.

==================================================  ===================
Record                                              Result
==================================================  ===================
1 s of frames, storage from 1.0 V, efficiency       91.2%
1 s of frames, rail lowest and highest              1.4930, 1.5176 V
storage from 0.8 to 1.4 V on 10 uF                  6,834 frames, 2.19 s
load stepped from 1 uW to 3 uW and back, rail       1.4841 to 1.5181 V
300 mV source, storage 1.0 V, load 0.25 uW          73.8%
==================================================  ===================

The 300 mV figure scales the load with the power available, so that the
rail holds. There the rail code stops at 0, because the shortest PMOS on-time
of 95 ns outlasts the coil's reset, and each rail packet ends with reverse
current. The efficiency against source and storage voltage is plotted below
(doc/plot_model.py, from the typical corner's parameters of the same run).

.. image:: model_efficiency.png

The converter bench at typical compares the model with the extracted
transistors as listed below.

=========  ============  ==========  ============  ================
Storage    Transistors   Model       Difference    Confirmed codes
=========  ============  ==========  ============  ================
0.8 V      79.51%        78.86%      0.66 points   16, 43
1.0 V      89.32%        89.72%      0.40 points   17, 39
1.4 V      90.92%        91.99%      1.07 points   18, 22
=========  ============  ==========  ============  ================

The model's codes missed the confirmed ones by 2 to 3 at typical. Where the
model's code sits at either end of the range, the converter bench starts its
confirmation from the model's zero-current code instead.

The transistor runs start from the model's steady state at the confirmed
codes, with the input placed on its sawtooth. The power that the input
capacitor gave up over each run (pcin_uW) is listed below.

=========  =======  ===========  ============
Corner     Storage  pcin (uW)    Model error
=========  =======  ===========  ============
tt         0.8 V    0.034        0.66 points
tt         1.0 V    0.035        0.40 points
tt         1.4 V    0.059        1.07 points
ss_cold    0.8 V    0.036        1.23 points
ss_cold    1.0 V    0.038        0.05 points
ss_cold    1.4 V    0.053        0.83 points
ff_hot     0.8 V    0.051        0.13 points
ff_hot     1.0 V    0.042        0.67 points
ff_hot     1.4 V    0.053        1.16 points
=========  =======  ===========  ============

5. Start from reset
===================

Reset is held with the generator connected, so VIN starts at 600 mV and the
rail at 1.495 V. The INIT codes are the codes settled for 300 mV at that
corner and storage voltage (the zero-current code where the settled code sits
at the end of the range). With COLD high the controller runs its start mode
(osstegdrive start from reset, section 3), which the model follows with the
one-shot's START table from its own block run. With COLD low it loads the
INIT codes and searches as usual with tN at the trim. The model bench at
typical in the clean-clone CI run of commit 6c95989 gave the figures below.

====================================  ========  ========  ========  ========
Figure                                0.8 V     1.0 V     1.4 V     COLD low
====================================  ========  ========  ========  ========
worst forward turn-off (mA)           0.65      0.74      0.75      10.77
same, share of peak (%)               6.7       7.6       7.4       58.8
worst reverse turn-off (mA)           -2.32     -2.32     -2.62     -0.28
LX at STROBE, estimate (V)            1.55      1.59      1.59      2.20
rail highest (V)                      1.523     1.522     1.520     1.574
frames until both paths left start    90        88        82
frames until VIN within 10 mV         92        89        80        20
====================================  ========  ========  ========  ========

The last column is the worst of the three storage voltages with COLD low. Its
first packet peaks at 18.3 mA and goes to the rail, whose PMOS opens on
10.8 mA. LX then rises at i / C_LX with C_LX = 12.0 pF for the 4.9 ns from the
PMOS opening to STROBE until the well diode holds it near 2.2 V, and the
rail peaks above the specification's 1.56 V. With COLD high the worst reverse
current comes from the rail path's first pair, matched to a 1.3 V rail, and
the start takes 82 to 90 frames (26 to 29 ms).

.. image:: model_start.png

With START high the one-shot's NMOS on-time was 95.1 ns at code 0 and
699 ns at code 31 at typical, 19.5 ns a code.

The storage switch at 0.8 V pinches off in reverse. A PMOS that stopped
carrying before it was opened leaves LX ringing down towards VIN by STROBE,
and the model reads that packet as a fall, as the transistors do. Without
that rule the storage path's start at 0.8 V stalled with its code at 127, its
start length at 0 and VIN near 550 mV.

6. Limits of the model
======================

The LX coupling of the PMOS gate edge is measured with storage at 1.0 V and
used at every storage voltage, which puts the storage path's UP decision at
0.8 V on the wrong side of the pinched reverse current. The model leaves out
the dead-time conduction of the well diode, the
capacitance of the ZCS attenuators on LX, and the charge that a reverse
turn-off returns to the input. The rail and storage voltages are held for the
length of a packet, and the rail load is resistive at the nominal rail. The
pinch-off of a PMOS in reverse is a 0.3 V rule on its drop table, not a
simulated turn-off.
