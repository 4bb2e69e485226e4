* ---------------------------------------------------------------------------
* oneshot.spice  Current-starved one-shot for all on-times
* ---------------------------------------------------------------------------
* Junction rule for every MOSFET: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt oneshot FIRE NCODE0 NCODE1 NCODE2 NCODE3 NCODE4 PCODE0 PCODE1 PCODE2
+ PCODE3 PCODE4 PCODE5 PCODE6 BIAS_EN START DECIDED NOFF NON PON STROBE DAMP VDD VSS

* ---------------------------------------------------------------------------
* Threshold
* ---------------------------------------------------------------------------
* VTH is half the rail, taken by charge sharing when BIAS rises, so the
* block draws no static current. XCHG opens first and XSHARE closes last.
* BIAS stays high while a packet runs, so a BIAS_EN cleared by a reset in
* mid-packet cannot lose the threshold.
XBIAS  BIAS_EN RUN VSS VSS VDD VDD BIAS       sky130_fd_sc_hd__or2_1
XENB   BIAS    VSS VSS VDD VDD ENB            sky130_fd_sc_hd__inv_1
XEND   ENB     VSS VSS VDD VDD END            sky130_fd_sc_hd__inv_1
XCHG   VHALF BIAS    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 1 nA leak at 70 C otherwise
XCLR   VTH   ENB     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties XCB
XSHARE VHALF END     VTH   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes mid-rail at 1.4 V, 0 C
XCA    VHALF VSS     sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ 200 fF, 1 mV of injection
XCB    VTH   VSS     sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ 2% over XCA, offsets the switch coupling

* ---------------------------------------------------------------------------
* NMOS on-time ramp
* ---------------------------------------------------------------------------
XNTOP  NTOP  NONB    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, leaks 40 nA at 70 C when short
XRN    NTOP  NRAMP   VSS       sky130_fd_pr__res_high_po_0p35 l=2055 $ 2 MOhm, on-time goes as R*C
XNRST  NRAMP NONB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* timing capacitors
* START takes the base capacitor out, so the start codes span about 40 to
* 630 ns. The base switch sits at the lower plate, away from the ramp.
XSTB   START VSS VSS VDD VDD STARTB           sky130_fd_sc_hd__inv_1
XCN    NRAMP NBASE   sky130_fd_pr__cap_mim_m3_1 w=11.09 l=11.09 $ base of 460 ns
XNBAS  NBASE STARTB  VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.2% of the ramp's R*C
XCN0   NRAMP NBIT0   sky130_fd_pr__cap_mim_m3_1 w=2.49 l=2.49 m=1 $ 19 ns unit
XCN1   NRAMP NBIT1   sky130_fd_pr__cap_mim_m3_1 w=2.49 l=2.49 m=2 $ binary weight
XCN2   NRAMP NBIT2   sky130_fd_pr__cap_mim_m3_1 w=2.49 l=2.49 m=4 $ binary weight
XCN3   NRAMP NBIT3   sky130_fd_pr__cap_mim_m3_1 w=2.49 l=2.49 m=8 $ binary weight
XCN4   NRAMP NBIT4   sky130_fd_pr__cap_mim_m3_1 w=2.49 l=2.49 m=16 $ binary weight
XNSW0  NBIT0 NCODE0  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum
XNSW1  NBIT1 NCODE1  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one copy per unit cap, so off junctions scale too
XNSW2  NBIT2 NCODE2  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one copy per unit cap, so off junctions scale too
XNSW3  NBIT3 NCODE3  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one copy per unit cap, so off junctions scale too
XNSW4  NBIT4 NCODE4  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ one copy per unit cap, so off junctions scale too

* ---------------------------------------------------------------------------
* PMOS on-time ramp
* ---------------------------------------------------------------------------
XPTOP  PTOP  PRSTB   VDD   VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against leakage, 0.7% of XRP
XRP    PTOP  PRAMP   VSS       sky130_fd_pr__res_high_po_0p35 l=1027 $ 1 MOhm
XPRST  PRAMP PRSTB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* timing capacitors
XCP    PRAMP VSS     sky130_fd_pr__cap_mim_m3_1 w=4.49 l=4.49 $ base of 96 ns
XCP0   PRAMP PBIT0   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=1 $ 5 ns unit
XCP1   PRAMP PBIT1   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=2 $ binary weight
XCP2   PRAMP PBIT2   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=4 $ binary weight
XCP3   PRAMP PBIT3   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=8 $ binary weight
XCP4   PRAMP PBIT4   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=16 $ binary weight
XCP5   PRAMP PBIT5   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=32 $ binary weight
XCP6   PRAMP PBIT6   sky130_fd_pr__cap_mim_m3_1 w=1.77 l=1.77 m=64 $ binary weight
XPSW0  PBIT0 PCODE0  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum
XPSW1  PBIT1 PCODE1  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one copy per unit cap, so off junctions scale too
XPSW2  PBIT2 PCODE2  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one copy per unit cap, so off junctions scale too
XPSW3  PBIT3 PCODE3  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one copy per unit cap, so off junctions scale too
XPSW4  PBIT4 PCODE4  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ one copy per unit cap, so off junctions scale too
XPSW5  PBIT5 PCODE5  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ one copy per unit cap, so off junctions scale too
XPSW6  PBIT6 PCODE6  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ one copy per unit cap, so off junctions scale too

* ---------------------------------------------------------------------------
* Ramp comparators
* ---------------------------------------------------------------------------
* NCMP falls once NRAMP passes VTH. The tail current always flows through
* the diode side, so NCMP slews at a bounded rate. Each comparator runs only
* in its own phase.
XNIN   NCMP  NRAMP   NTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on the ramp
XNREF  NDIO  VTH     NTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XNIN
XNDIO  NDIO  NDIO    VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XNLD   NCMP  NDIO    VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XNDIO
XRNT   NTAIL NTS     VSS       sky130_fd_pr__res_high_po_0p35 l=513 $ 300 nA tail at typical
XNEN   NTS   NON     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNHLD  NCMP  NON     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds NCMP high when off

XPIN   PCMP  PRAMP   PTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on the ramp
XPREF  PDIO  VTH     PTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XPIN
XPDIO  PDIO  PDIO    VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XPLD   PCMP  PDIO    VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XPDIO
XRPT   PTAIL PTS     VSS       sky130_fd_pr__res_high_po_0p35 l=513 $ 300 nA tail at typical
XPEN   PTS   PON     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPHLD  PCMP  PON     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds PCMP high when off

* ---------------------------------------------------------------------------
* Packet hold
* ---------------------------------------------------------------------------
* RUN stands for FIRE inside the block. HOLD keeps it high when FIRE falls
* before DAMP, so a packet once begun always finishes. HOLD is charge on a
* capacitor, which starts empty at power-up, and it is pulled low only
* while FIRE is low and DAMP high, that is between packets.
XFIB   FIRE   VSS VSS VDD VDD FIREB           sky130_fd_sc_hd__inv_1
XHSET  HOLD   FIREB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets HOLD within FIRE's first ns
XHCLA  HOLD   FIREB   HCLR  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XHCLB  HCLR   DAMP    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage while HOLD keeps a packet
XCHD   HOLD   VSS     sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, as the done flags
XRUNB  FIRE   HOLD    VSS VSS VDD VDD RUNB    sky130_fd_sc_hd__nor2_1
XRUN   RUNB   VSS VSS VDD VDD RUN             sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
* done flags
* Each flag is charge on a capacitor, pulled low at the trip and raised
* again while RUN is low. A static latch here can land in its other state
* when the simulator takes one long step across a trip. Only NMOS devices
* are off across the rail between packets, because pfet_01v8 leaks nA at
* 70 C.
XNSQ   NCMP   VSS VSS VDD VDD NTRIP          sky130_fd_sc_hd__inv_1
XPSQ   PCMP   VSS VSS VDD VDD PTRIP          sky130_fd_sc_hd__inv_1
XNDS   NDONEB NTRIP   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the flag in 0.1 ns
XNDR   NDONEB RUN     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, leaks 0.2 nA at 70 C
XCND   NDONEB VSS     sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, droops under 0.1 V in a packet
XNDN   NDONEB VSS VSS VDD VDD NDONE          sky130_fd_sc_hd__inv_1
XPDS   PDONEB PTRIP   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XNDS
XPDR   PDONEB RUN     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNDR
XCPD   PDONEB VSS     sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ equal to XCND
XPDN   PDONEB VSS VSS VDD VDD PDONE          sky130_fd_sc_hd__inv_1

* phases
XNON   DAMP   NDONE   VSS VSS VDD VDD NON    sky130_fd_sc_hd__nor2_1
XNONB  NON    VSS VSS VDD VDD NONB           sky130_fd_sc_hd__inv_1
XPONB  NDONE  NOFF    PDONEB VSS VSS VDD VDD PONB sky130_fd_sc_hd__nand3_1
XPON   PONB   VSS VSS VDD VDD PON            sky130_fd_sc_hd__inv_2
XPRSTB PON    VSS VSS VDD VDD PRSTB          sky130_fd_sc_hd__inv_1

* strobe delay
* The delay cells charge from the rail through poly and switch near 0.4 of
* it, so their threshold shift offsets part of the R*C spread.
XPEND  PDONE  PRSTB   VSS VSS VDD VDD PEND   sky130_fd_sc_hd__and2_1
XRS1   PEND   SLOW1   VSS sky130_fd_pr__res_high_po_0p35 l=102.5 $ 100 kOhm
XCS1   SLOW1  VSS     sky130_fd_pr__cap_mim_m3_1 w=4.38 l=4.38 $ 6 ns after PON falls
XS1N   LATE1B SLOW1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar
XS1P   LATE1B SLOW1   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold 0.4 of the rail
XL1    LATE1B VSS VSS VDD VDD LATE1          sky130_fd_sc_hd__inv_1

* strobe width
XRS2   LATE1  SLOW2   VSS sky130_fd_pr__res_high_po_0p35 l=339 $ 330 kOhm
XCS2   SLOW2  VSS     sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 $ 20 ns pulse
XS2N   LATE2B SLOW2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar
XS2P   LATE2B SLOW2   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold 0.4 of the rail
XL2    LATE2B VSS VSS VDD VDD LATE2          sky130_fd_sc_hd__inv_1

* strobe
XSTR   LATE1B LATE2   VSS VSS VDD VDD STROBE sky130_fd_sc_hd__nor2_1
XSTRB  STROBE VSS VSS VDD VDD STROBEB        sky130_fd_sc_hd__inv_1

* damping
* DAMP rises as soon as the ZCS comparator has decided, which it flags on
* DECIDED, because LX rings below ground within tens of ns of the PMOS
* opening. The end of STROBE closes the damping switch if no decision came.
XDDS   DECB   DECIDED VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XNDS
XDDR   DECB   RUN     VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XNDR
XCDD   DECB   VSS     sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ equal to XCND
XDONE  LATE2  STROBEB VSS VSS VDD VDD DONEB  sky130_fd_sc_hd__nand2_1
XDAMP  RUN    DONEB   DECB VSS VSS VDD VDD DAMP sky130_fd_sc_hd__nand3_1

* estimated wire loads
CWNR   NRAMP  VSS 5f
CWPR   PRAMP  VSS 5f
CWVTH  VTH    VSS 5f

.ends oneshot
