* ---------------------------------------------------------------------------
* divider.spice  Gated half-rail divider with hold capacitor
* ---------------------------------------------------------------------------
* Junction rule for every MOSFET: ad = as = 0.29*W, pd = ps = 2*W + 0.58.

.subckt divider VOUT EN VDIV VSS

* enable
XMINP ENB EN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XMINN ENB EN VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMSW  TOP ENB VOUT VOUT sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron under 2 kOhm for 0.05% ratio error, long against leakage at 70 C

* ladder
XRT1 TOP  NT1  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRT2 NT1  NT2  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRT3 NT2  NT3  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRT4 NT3  VDIV VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRB1 VDIV NB1  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRB2 NB1  NB2  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRB3 NB2  NB3  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit
XRB4 NB3  VSS  VSS sky130_fd_pr__res_high_po_0p35 l=513 $ 500 kOhm unit

* hold capacitor
XCH VSS VDIV sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, settles in 10 us at ss_cold

.ends divider
