* ---------------------------------------------------------------------------
* cmp_out.spice  StrongARM comparator for the rail decision
* ---------------------------------------------------------------------------
* Junction rule for every MOSFET: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt cmp_out INP INN CLK HI VDD VSS

* reference side network
* INN gets the same hold capacitor and the same two 500 kOhm units at its gate
* as VDIV has, so the kick at evaluation lands equally on both gates. The
* 10 kOhm reference alone would recover within the decision.
XRNA INN GN VSS sky130_fd_pr__res_high_po_0p35 l=513 $ divider unit, mirrors its load on VDIV
XRNB INN GN VSS sky130_fd_pr__res_high_po_0p35 l=513 $ divider unit, mirrors its load on VDIV
XCN  VSS GN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ equal to the divider hold capacitor

* input pair and tail
XMIP DP INP SRC VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL = 12 um2 for 2.2 mV sigma
XMIN DN GN  SRC VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ WL = 12 um2 for 2.2 mV sigma
XMT  SRC CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch

* regenerative latch
XMLNA OA OB DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for latch offset
XMLNB OB OA DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for latch offset
XMLPA OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for latch offset
XMLPB OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for latch offset

* precharge
* The drain precharge lets go four gate delays after the tail closes. The
* large input pair draws part of its channel charge from the drains, which
* otherwise jump 0.7 V above VDD at evaluation.
XCD1 CLK   VSS VSS VDD VDD CLKD1 sky130_fd_sc_hd__inv_1
XCD2 CLKD1 VSS VSS VDD VDD CLKD2 sky130_fd_sc_hd__inv_1
XCD3 CLKD2 VSS VSS VDD VDD CLKD3 sky130_fd_sc_hd__inv_1
XCD4 CLKD3 VSS VSS VDD VDD CLKD  sky130_fd_sc_hd__inv_1
XMRA OA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMRB OB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMRC DP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the drain through the pair's turn-on
XMRD DN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the drain through the pair's turn-on

* output inverters
* Each SA output drives two inverters before the latch. A NAND input loads
* its node according to the latch's held state, enough for millivolts of offset.
XIA  OA VSS VSS VDD VDD SETB sky130_fd_sc_hd__inv_1
XIB  OB VSS VSS VDD VDD CLRB sky130_fd_sc_hd__inv_1
XIA2 SETB VSS VSS VDD VDD SETN sky130_fd_sc_hd__inv_1
XIB2 CLRB VSS VSS VDD VDD CLRN sky130_fd_sc_hd__inv_1

* SR latch
XSRA SETN HIB VSS VSS VDD VDD Q   sky130_fd_sc_hd__nand2_1
XSRB CLRN Q   VSS VSS VDD VDD HIB sky130_fd_sc_hd__nand2_1

* output buffer and its twin
XBUF  HIB VSS VSS VDD VDD HI    sky130_fd_sc_hd__inv_1
XTWIN Q   VSS VSS VDD VDD QLOAD sky130_fd_sc_hd__inv_1

.ends cmp_out
