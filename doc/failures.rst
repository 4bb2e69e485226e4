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

2. Controller
=============

ZCS reset racing the UP sample
   ZRST was first asserted at cycle 1 fall, the same edge at which the code
   registers sample UP. The clock-gate delay puts the code registers' edge
   after the reset's, so a cleared UP could be sampled. ZRST is now asserted at
   cycle 2 rise, half a cycle after the sample.

Missed clock edge in a gate-level run
   A transistor run of the controller's gate netlist at the default reltol of
   1e-3 with a 1 us step limit skipped a rising clock edge, and the frame
   counter fell one cycle behind. Every deck of the project runs at
   reltol = 1e-4, at which the same run counts correctly.
