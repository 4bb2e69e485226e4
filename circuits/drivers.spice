* ---------------------------------------------------------------------------
* drivers.spice  Gate drivers with break-before-make
* ---------------------------------------------------------------------------
* Devices wider than 7 um use 5 um fingers. For nf fingers of width Wf there
* are (nf+1)/2 drain and nf/2 + 1 source strips (integer division), each
* 0.29 um wide: ad = 0.29*Wf per drain strip, pd = 2*(Wf + 0.29) per drain
* strip, and as and ps likewise per source strip.
* Every PMOS is at L = 0.2 um, because pfet_01v8 at 0.15 um leaks 8 nA/um
* fast and hot.

.subckt drivers NON PON SEL DAMP GN GPO GPS GD NOFF VDD VSS

* Each interlock senses the final gate nodes. NON held against DAMP, or PON
* against NON, is a race that the first gate to move wins, so the one-shot
* must never assert such a pair together.

* path select
XSELN  sel_b         SEL       VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static during a packet
XSELP  sel_b         SEL       VDD           VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static during a packet

* MN gate sense
XSGNN  NOFF          GN        VSS           VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2   ad=1.16 as=2.32 pd=8.58 ps=17.16 $ strong pull-down sets the threshold near 0.6 V
XSGNP  NOFF          GN        VDD           VDD sky130_fd_pr__pfet_01v8 w=4    l=0.2         ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast NOFF rise, it is on the dead-time path

* MD gate sense
XSGDN  damp_off      GD        VSS           VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15        ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near 0.55 V, below MD turn-on at VIN + Vtn
XSGDP  damp_off      GD        VDD           VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up lowers the threshold

* PMOS gate sense
XSGPNA pmos_on       GPO       pmos_on_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1           ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack puts the threshold at or above VDD - |Vtp|
XSGPNB pmos_on_stack GPS       VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1           ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak stack puts the threshold at or above VDD - |Vtp|
XSGPPA pmos_on       GPO       VDD           VDD sky130_fd_pr__pfet_01v8 w=2    l=0.2         ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up raises the threshold
XSGPPB pmos_on       GPS       VDD           VDD sky130_fd_pr__pfet_01v8 w=2    l=0.2         ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up raises the threshold
XSPON  pmos_off      pmos_on   VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSPOP  pmos_off      pmos_on   VDD           VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* MN gate chain
XGN0NA gn_1          NON       gn_stack1     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15        ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 2.7 fF input, effort 7 into the next stage
XGN0NB gn_stack1     damp_off  gn_stack2     VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15        ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
XGN0NC gn_stack2     pmos_off  VSS           VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15        ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three
XGN0PA gn_1          NON       VDD           VDD sky130_fd_pr__pfet_01v8 w=1    l=0.2         ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.7 fF input
XGN0PB gn_1          damp_off  VDD           VDD sky130_fd_pr__pfet_01v8 w=1    l=0.2         ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.7 fF input
XGN0PC gn_1          pmos_off  VDD           VDD sky130_fd_pr__pfet_01v8 w=1    l=0.2         ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.7 fF input
XGN1N  gn_2          gn_1      VSS           VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15        ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 6
XGN1P  gn_2          gn_1      VDD           VDD sky130_fd_pr__pfet_01v8 w=6    l=0.2         ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper 6
XGN2N  gn_3          gn_2      VSS           VSS sky130_fd_pr__nfet_01v8 w=25   l=0.15 nf=5   ad=4.35 as=4.35 pd=31.74 ps=31.74 $ taper 6
XGN2P  gn_3          gn_2      VDD           VDD sky130_fd_pr__pfet_01v8 w=35   l=0.2  nf=7   ad=5.8 as=5.8 pd=42.32 ps=42.32 $ taper 6
XGN3N  GN            gn_3      VSS           VSS sky130_fd_pr__nfet_01v8 w=180  l=0.15 nf=36  ad=26.1 as=27.55 pd=190.4 ps=201 $ taper 6 into 2.6 pF, MN off in 0.15 ns
XGN3P  GN            gn_3      VDD           VDD sky130_fd_pr__pfet_01v8 w=180  l=0.2  nf=36  ad=26.1 as=27.55 pd=190.4 ps=201 $ taper 6 into 2.6 pF

* MPO gate chain
XPO0NA po_1          PON       po_stack1     VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 fF input shortens the chain on the dead-time path
XPO0NB po_stack1     sel_b     po_stack2     VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stack of three
XPO0NC po_stack2     NOFF      VSS           VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stack of three
XPO0PA po_1          PON       VDD           VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2         ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 fF input
XPO0PB po_1          sel_b     VDD           VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2         ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 fF input
XPO0PC po_1          NOFF      VDD           VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2         ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 fF input
XPO1N  po_2          po_1      VSS           VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ skewed for the rising edge
XPO1P  po_2          po_1      VDD           VDD sky130_fd_pr__pfet_01v8 w=7    l=0.2         ad=2.03 as=2.03 pd=14.58 ps=14.58 $ rising edge is on the dead-time path
XPO2N  po_3          po_2      VSS           VSS sky130_fd_pr__nfet_01v8 w=24   l=0.15 nf=5   ad=4.176 as=4.176 pd=30.54 ps=30.54 $ falling edge is on the dead-time path
XPO2P  po_3          po_2      VDD           VDD sky130_fd_pr__pfet_01v8 w=13   l=0.2  nf=3   ad=2.513 as=2.513 pd=18.49 ps=18.49 $ skewed for the falling edge
XPO3N  po_4          po_3      VSS           VSS sky130_fd_pr__nfet_01v8 w=45   l=0.15 nf=9   ad=7.25 as=7.25 pd=52.9 ps=52.9 $ skewed for the rising edge
XPO3P  po_4          po_3      VDD           VDD sky130_fd_pr__pfet_01v8 w=105  l=0.2  nf=21  ad=15.95 as=15.95 pd=116.4 ps=116.4 $ rising edge is on the dead-time path
XPO4N  GPO           po_4      VSS           VSS sky130_fd_pr__nfet_01v8 w=300  l=0.15 nf=60  ad=43.5 as=44.95 pd=317.4 ps=328 $ taper 4 into 2.8 pF, MPO on in 0.15 ns
XPO4P  GPO           po_4      VDD           VDD sky130_fd_pr__pfet_01v8 w=260  l=0.2  nf=52  ad=37.7 as=39.15 pd=275.1 ps=285.7 $ taper 4 into 2.8 pF

* MPS gate chain
XPS0NA ps_1          PON       ps_stack1     VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 5 fF input shortens the chain on the dead-time path
XPS0NB ps_stack1     SEL       ps_stack2     VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stack of three
XPS0NC ps_stack2     NOFF      VSS           VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58 $ stack of three
XPS0PA ps_1          PON       VDD           VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2         ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 fF input
XPS0PB ps_1          SEL       VDD           VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2         ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 fF input
XPS0PC ps_1          NOFF      VDD           VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.2         ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 fF input
XPS1N  ps_2          ps_1      VSS           VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15        ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed for the rising edge
XPS1P  ps_2          ps_1      VDD           VDD sky130_fd_pr__pfet_01v8 w=9    l=0.2  nf=2   ad=1.305 as=2.61 pd=9.58 ps=19.16 $ rising edge is on the dead-time path
XPS2N  ps_3          ps_2      VSS           VSS sky130_fd_pr__nfet_01v8 w=38   l=0.15 nf=8   ad=5.51 as=6.887 pd=40.32 ps=50.4 $ falling edge is on the dead-time path
XPS2P  ps_3          ps_2      VDD           VDD sky130_fd_pr__pfet_01v8 w=20   l=0.2  nf=4   ad=2.9 as=4.35 pd=21.16 ps=31.74 $ skewed for the falling edge
XPS3N  ps_4          ps_3      VSS           VSS sky130_fd_pr__nfet_01v8 w=90   l=0.15 nf=18  ad=13.05 as=14.5 pd=95.22 ps=105.8 $ skewed for the rising edge
XPS3P  ps_4          ps_3      VDD           VDD sky130_fd_pr__pfet_01v8 w=200  l=0.2  nf=40  ad=29 as=30.45 pd=211.6 ps=222.2 $ rising edge is on the dead-time path
XPS4N  GPS           ps_4      VSS           VSS sky130_fd_pr__nfet_01v8 w=700  l=0.15 nf=140 ad=101.5 as=103 pd=740.6 ps=751.2 $ taper 5 into 8.3 pF, MPS on in 0.15 ns
XPS4P  GPS           ps_4      VDD           VDD sky130_fd_pr__pfet_01v8 w=500  l=0.2  nf=100 ad=72.5 as=73.95 pd=529 ps=539.6 $ taper 5 into 8.3 pF

* MD gate
XGD0NA gd_1          DAMP      gd_stack1     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, MD gate is about 2 fF
XGD0NB gd_stack1     NOFF      gd_stack2     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of three
XGD0NC gd_stack2     pmos_off  VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15        ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of three
XGD0PA gd_1          DAMP      VDD           VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XGD0PB gd_1          NOFF      VDD           VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XGD0PC gd_1          pmos_off  VDD           VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XGD1N  GD            gd_1      VSS           VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MD off within 0.1 ns at FIRE
XGD1P  GD            gd_1      VDD           VDD sky130_fd_pr__pfet_01v8 w=2    l=0.2         ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MD gate is about 2 fF

.ends drivers
