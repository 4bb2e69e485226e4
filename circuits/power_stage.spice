* ---------------------------------------------------------------------------
* power_stage.spice  Boost switches, LX damping switch and rail decoupling
* ---------------------------------------------------------------------------
* Switches use 5 um fingers (MD 2 um), with nf/2 drain strips on LX and
* nf/2 + 1 source strips, each 0.29 um wide: ad = 1.45*nf/2,
* as = 1.45*(nf/2 + 1), pd = 10.58*nf/2 and ps = 10.58*(nf/2 + 1) for 5 um.

.subckt power_stage LX VIN VOUT VSTO VSS GN GPO GPS GD

* low-side switch
XMN  LX GN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2000 l=0.15 nf=400  ad=290   as=291.45 pd=2116 ps=2126.58 $ 0.46 Ohm, near the optimum of conduction and gate charge at 9.7 mA peak

* output and storage switches, wells on the rail
XMPO LX GPO VOUT VOUT sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=400  ad=290   as=291.45 pd=2116 ps=2126.58 $ 3.5 Ohm, L = 0.25 um holds fast-hot leakage near 1 pA/um
XMPS LX GPS VSTO VOUT sky130_fd_pr__pfet_01v8 w=6000 l=0.2  nf=1200 ad=870   as=871.45 pd=6348 ps=6358.58 $ 3x MPO at L = 0.2 um, because its gate drive is only VSTO and the well sits above the source

* damping switch
* MD overdamps LX from the moment the ZCS comparator has decided. A
* narrower switch saturates on the 1.2 V step that follows the PMOS opening,
* and LX then rings 0.3 to 0.4 V below ground.
XMD  LX GD  VIN  VSS  sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=4   ad=1.16  as=1.74   pd=9.16 ps=13.74 $ 2 um fingers, 200 Ohm at VIN = 0.3 V (280 Ohm at ss_cold), well under 1.4 kOhm for 22 uH on 12 pF

* LX slew and rail decoupling
XCLX  LX   VSS sky130_fd_pr__cap_mim_m3_1 w=40  l=40  $ 3.2 pF holds the LX slew near 1 V/ns, so LX stays below 1.95 V through a 2 ns dead time
XCDEC VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224 $ 100 pF, because a PMOS that closes before LX reaches the rail rings the 1 nH pin with LX

* pin ring damping
* Each decoupling capacitor with a 1 nH pin is a resonator of Q near 100.
* A second capacitor in series with about sqrt(L/C) damps it.
XCDMO VOUT DMPO sky130_fd_pr__cap_mim_m3_1 w=158 l=158 $ 50 pF beside XCDEC
XRDMO DMPO VSS  VSS sky130_fd_pr__res_high_po w=160 l=1 $ 4.5 Ohm, near sqrt(1 nH / 50 pF)
XCDMS VSTO DMPS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF on the storage pin
XRDMS DMPS VSS  VSS sky130_fd_pr__res_high_po w=110 l=1 $ 7 Ohm, near sqrt(1 nH / 20 pF)

.ends power_stage
