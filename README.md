# osstegdrive

osstegdrive is the switch, gate-driver and conversion-control IP of a microwatt
dual-path boost converter on SKY130. It matches a 20 kOhm body-worn
thermoelectric generator (TEG), regulates a 1.5 V rail for a duty-cycled radio
and sends the surplus to a storage capacitor. Once per frame of 32 cycles of a
100 kHz clock the NMOS switch stores one packet in an external 22 uH inductor,
and one of two PMOS switches empties it into the node that the output
comparator chose. Each PMOS on-time is held at zero-current switching by its
own code: just after the PMOS opens, the ZCS comparator sees whether LX rose
(current was still flowing) or fell, and the controller steps that path's code
up or down.

## 1. Block diagram

```
 VOC 0.6V --20k-- VIN --+-- 22uH,0.22R -- LX --+--[MPO]-- VOUT (rail) --+-- 47nF -- 1 uW load
                        |        |             |                        |
                      220nF      +---[MD]------+                        +--> supplies every block
                        |                      |
                       VSS                    [MN]-- VSS        LX --[MPS]-- VSTO -- storage (0.8..1.4 V)

 CLK 100k --> ctrl: /32 frame, path select, one 7-bit on-time code per path
 VOUT --> divider (gated, 1/2) --> VDIV --> cmp_out (StrongARM) <-- VREF 0.75 V ;  HI --> ctrl
 ctrl: FIRE, SEL, PCODE --> oneshot (NCODE pin, PCODE, STROBE, DAMP) --> drivers --> MN, MPO, MPS, MD
 LX, VIN, VOUT, VSTO --> cmp_zcs (3:4 MIM attenuators, reset between packets) --> UP --> ctrl
```

The blocks are listed in the table below.

| Block | File | Contents |
|---|---|---|
| power_stage | circuits/power_stage.spice | MN 2000/0.15 um, MPO 2000/0.25 um, MPS 6000/0.2 um (wells on VOUT), MD 1.4 kOhm damping switch, LX and rail capacitors |
| drivers | circuits/drivers.spice | tapered chains with break-before-make sensed at the gate nodes, NOFF sense |
| oneshot | circuits/oneshot.spice | RC ramps from res_high_po into binary-weighted MIM arrays, sampled half-rail threshold, sequencer |
| cmp_out | circuits/cmp_out.spice | StrongARM with LVT pair, balanced input networks, SR latch |
| cmp_zcs | circuits/cmp_zcs.spice | 3:4 MIM attenuators, node multiplexer, reset switches, StrongARM with LVT pair, SR latch |
| divider | circuits/divider.spice | 4 MOhm res_high_po ladder, PMOS enable, 0.8 pF hold capacitor |
| osstegdrive | circuits/osstegdrive.spice | analog core with one supply pin per block, and the whole IP with the controller |
| ctrl | rtl/ctrl.sv | frame counter, frame timing, path select, two codes with warm start, clock-gated code registers |

The IP's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| LX, VIN, VOUT, VSTO, VSS | power | switch node, generator node, rail, storage, ground |
| VDD | supply | control supply, tied to the rail at the chip level |
| VREF | input | 0.75 V reference for the rail comparator |
| CLK, RST_N | input | 100 kHz clock, asynchronous reset (the clock must run during reset) |
| NCODE[4:0] | input | NMOS on-time code, tN = 460 ns + 19 ns x NCODE nominal |
| INIT_OUT[6:0], INIT_STO[6:0] | input | PMOS codes loaded at reset, tP = 96 ns + 5 ns x PCODE nominal |

## 2. Results

RESULTS_TABLE

## 3. Running it

The project needs `signoff`, the sign-off command installed on this machine,
besides ngspice, Yosys, OpenROAD, Icarus Verilog and Python 3 with NumPy and
pytest. Only a last line of SIGNOFF PASS from `signoff` is signed off.

On a fresh machine, this runs the converter at typical for the three storage
voltages and prints its figures:

```
make converter
```

This runs the tests, as CI does (build, pytest, then `signoff run` on every
configuration in signoff/):

```
make check
```

`.ci/run` installs what the project imports and calls `make check`.

## 4. Converter testbench

benches/converter.py runs at each corner and storage voltage. It trims NCODE
from one-shot runs at 27 C and 1.5 V, computes the steady-state model's
equilibrium (model/steady.py), confirms each path's code with two-frame
transistor runs, then runs the whole IP for eight packets from that state and
measures the figures with benches/measure.py.

The controller is co-simulated from its RTL through ngspice's d_cosim with
Icarus Verilog, behind kit buffer cells, and its supply power comes from a
one-frame transistor run of its gate netlist at the same corner. The gate
netlist is Yosys's synthesis onto sky130_fd_sc_hd written as kit cells by
OpenROAD's write_cdl. In a transistor run the 181 cells cost about 50 s of
subcircuit expansion and about 30 ms a time point, so eight packets with the
gate netlist would take over 15 CPU-minutes against a budget of 5. With
co-simulation the eight-packet run takes about 2.5 CPU-minutes (figure cpu_s).

Net power is corrected for the energy that the input capacitor gives up or
takes during the run, at the run's own efficiency, so that a start away from
the true equilibrium does not count as harvest.
