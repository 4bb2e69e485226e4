* ---------------------------------------------------------------------------
* cmp_zcs.spice  Zero-current switching comparator with MIM attenuators
* ---------------------------------------------------------------------------
* Junction rule for every MOSFET: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt cmp_zcs LX VIN VOUT VSTO SEL RST STROBE UP DECIDED VDD VSS

* ---------------------------------------------------------------------------
* Switch sequencing
* ---------------------------------------------------------------------------
* On RST falling the gate reset opens first, then the VIN leg of the node
* multiplexer, then the VOUT or VSTO leg. On RST rising the node leg opens
* at once and the VIN leg closes one delay later.
XRB1  RST   VSS VSS VDD VDD RSTB  sky130_fd_sc_hd__inv_1
XRB2  RSTB  VSS VSS VDD VDD GRES  sky130_fd_sc_hd__inv_2

* first delay, to the VIN leg
XRD1  RSTB  RC1 VSS sky130_fd_pr__res_high_po_0p35 l=103 $ 100 kOhm, about 1.5 ns with RC1
XCD1  VSS   RC1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XID1  RC1   VSS VSS VDD VDD RSTD1  sky130_fd_sc_hd__inv_1

* second delay, to the node legs
XID2  RSTD1 VSS VSS VDD VDD RSTD1B sky130_fd_sc_hd__inv_1
XRD2  RSTD1B RC2 VSS sky130_fd_pr__res_high_po_0p35 l=103 $ 100 kOhm, about 1.5 ns with RC2
XCD2  VSS   RC2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XID3  RC2   VSS VSS VDD VDD RSTD2  sky130_fd_sc_hd__inv_1

XNODE RST    RSTD2 VSS VSS VDD VDD NODEON sky130_fd_sc_hd__nor2_1
XSELB SEL    VSS   VSS VDD VDD SELB       sky130_fd_sc_hd__inv_1
XGOUT NODEON SELB  VSS VSS VDD VDD GOUTB  sky130_fd_sc_hd__nand2_1
XGSTB NODEON SEL   VSS VSS VDD VDD GSTOB  sky130_fd_sc_hd__nand2_1
XGST  GSTOB  VSS   VSS VDD VDD GSTO       sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Node multiplexer
* ---------------------------------------------------------------------------
XMVIN NI RSTD1 VIN  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VIN near 0.3 V, NMOS passes it fully
XMOUT NI GOUTB VOUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VOUT is the rail, PMOS passes it fully
XMSTN NI GSTO  VSTO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate for 0.8 to 1.4 V
XMSTP NI GSTOB VSTO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate for 0.8 to 1.4 V

* node hold capacitor
* The switches above reach several hundred kOhm at VSTO = 0.8 V and ss_cold.
* This capacitor stands in for the stiff LX node, so the StrongARM's kick at
* evaluation reaches both gates nearly alike.
XCHN VSS NI sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, leaves 3 to 5 mV of kick offset at the gates

* ---------------------------------------------------------------------------
* Attenuators, 3 units in series and 1 to VSS on each side
* ---------------------------------------------------------------------------
XCL1 LX  GL sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit, about 54 fF
XCL2 LX  GL sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCL3 LX  GL sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCL4 VSS GL sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCN1 NI  GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCN2 NI  GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCN3 NI  GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit
XCN4 VSS GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ unit

* gate reset to VIN
* VIN sits about 0.3 V above VSS, so the open switches see a negative Vgs
* and hold the floating gates through the 7 us before the decision.
XMRL GL GRES VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage and injection
XMRN GN GRES VIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long against leakage and injection

* ---------------------------------------------------------------------------
* StrongARM
* ---------------------------------------------------------------------------
* The tail is enabled only while RST is low, so a STROBE still high at the
* end of the frame cannot hold off the clear.
XSTB STROBE RSTB VSS VSS VDD VDD STRB sky130_fd_sc_hd__nand2_1
XSTI STRB   VSS  VSS VDD VDD EVAL     sky130_fd_sc_hd__inv_2

* The drain precharge lets go two gate delays after the tail closes. The
* input pair's channel draws part of its charge from the drains, which
* otherwise jump 0.37 V above VDD at evaluation.
XSD1 EVAL  VSS VSS VDD VDD EVALN sky130_fd_sc_hd__inv_1
XSD2 EVALN VSS VSS VDD VDD EVALD sky130_fd_sc_hd__inv_1

XMIL DL GL SRC VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ current at 0.62 V gates, WL = 4.2 um2 for 3.4 mV sigma
XMIN DN GN SRC VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ current at 0.62 V gates, WL = 4.2 um2 for 3.4 mV sigma
XMT  SRC EVAL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, takes SRC from about 1.1 V to under 20 mV within 0.2 ns of EVAL

XMLNA OA OB DL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow against OA and OB load, l=0.3 for 7 mV sigma
XMLNB OB OA DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow against OA and OB load, l=0.3 for 7 mV sigma
XMLPA OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, longer than minimum
XMLPB OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, longer than minimum

XMRA OA EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
XMRB OB EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
XMRC DL EVALD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
XMRD DN EVALD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* OA falls when GL is above GN. The first inverters are drawn rather than
* taken from the kit. Their standard-threshold PMOS makes them trip near
* 0.67 V on the slow tail of the StrongARM outputs at ss_cold, where a kit
* inverter waits for 0.63 V. A length of 0.18 holds its leakage at ff_hot
* near 2 nA, against 25 nA at 0.15.
XIAP SETB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold, l=0.18 against leakage
XIAN SETB OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the trip point high
XIBP CLRB OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard threshold, l=0.18 against leakage
XIBN CLRB OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the trip point high
XIA2 SETB VSS VSS VDD VDD SETN sky130_fd_sc_hd__inv_1
XIB2 CLRB VSS VSS VDD VDD CLRN sky130_fd_sc_hd__inv_1

XSRA SETN QB        VSS VSS VDD VDD Q  sky130_fd_sc_hd__nand2_1
XSRB CLRN Q    RSTB VSS VSS VDD VDD QB sky130_fd_sc_hd__nand3_1

* UP is a stronger copy of the set gate, so it rises one gate after SETN.
* The latch holds it through QB.
XBUF  SETN QB VSS VSS VDD VDD UP sky130_fd_sc_hd__nand2_2
XTWIN Q  VSS VSS VDD VDD QLOAD sky130_fd_sc_hd__inv_1

* decision made
* DECIDED rises once either side of the StrongARM has fallen through its
* first inverter, which is after regeneration, and it clears with the
* precharge. The one-shot closes the damping switch on it.
XDEC  SETN CLRN VSS VSS VDD VDD DECIDED sky130_fd_sc_hd__nand2_1

.ends cmp_zcs
