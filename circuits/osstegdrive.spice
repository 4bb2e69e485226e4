* ---------------------------------------------------------------------------
* osstegdrive.spice  Converter IP top level and its analog core
* ---------------------------------------------------------------------------
* The core holds every analog block and takes the controller's outputs as
* ports, so a testbench can run it with the gate netlist or a co-simulated
* controller. Each block has its own supply pin for power accounting.

.subckt osstegdrive_core LX VIN VOUT VSTO VSS VDD_DRV VDD_OS VDD_CMP VDD_DIV VREF
+ NCODE0 NCODE1 NCODE2 NCODE3 NCODE4 START
+ FIRE BIAS_EN DIV_EN CMP_CLK ZRST SEL PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6
+ HI UP

* switches and drivers
xpower LX VIN VOUT VSTO VSS GN GPO GPS GD power_stage
xdrivers NON PON SEL DAMP GN GPO GPS GD NOFF VDD_DRV VSS drivers

* on-time generator
xoneshot FIRE NCODE0 NCODE1 NCODE2 NCODE3 NCODE4
+ PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6
+ BIAS_EN START DECIDED NOFF NON PON STROBE DAMP VDD_OS VSS oneshot

* comparators and divider
xzcs LX VIN VOUT VSTO SEL ZRST STROBE UP DECIDED VDD_CMP VSS cmp_zcs
xdivider VDD_DIV DIV_EN VDIV VSS divider
xcmp_out VDIV VREF CMP_CLK HI VDD_CMP VSS cmp_out

* supply decoupling, damped against the 1 nH pins
XCDDRV VDD_DRV DMPDRV sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF for the gate-charge pulses
XRDDRV DMPDRV  VSS VSS sky130_fd_pr__res_high_po w=110 l=1 $ 7 Ohm, near sqrt(1 nH / 20 pF)
XCDOS  VDD_OS  DMPOS  sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF
XRDOS  DMPOS   VSS VSS sky130_fd_pr__res_high_po w=75 l=1 $ 10 Ohm, near sqrt(1 nH / 10 pF)
XCDCMP VDD_CMP DMPCMP sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF
XRDCMP DMPCMP  VSS VSS sky130_fd_pr__res_high_po w=75 l=1 $ 10 Ohm, near sqrt(1 nH / 10 pF)
XCDDIV VDD_DIV DMPDIV sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF
XRDDIV DMPDIV  VSS VSS sky130_fd_pr__res_high_po w=75 l=1 $ 10 Ohm, near sqrt(1 nH / 10 pF)

* estimated wire loads
CWSTROBE STROBE VSS 10f
CWNON    NON    VSS 5f
CWPON    PON    VSS 5f
CWNOFF   NOFF   VSS 5f
CWDAMP   DAMP   VSS 5f
CWDEC    DECIDED VSS 10f

.ends osstegdrive_core


* ---------------------------------------------------------------------------
* Whole IP with the synthesised controller
* ---------------------------------------------------------------------------
* The controller is the gate netlist that flow/write_cdl.tcl writes. Its port
* order is the one OpenROAD gives: ports sorted by name, supplies last.

.subckt osstegdrive LX VIN VOUT VSTO VSS VDD VREF CLK RST_N COLD
+ NCODE0 NCODE1 NCODE2 NCODE3 NCODE4
+ INIT_OUT0 INIT_OUT1 INIT_OUT2 INIT_OUT3 INIT_OUT4 INIT_OUT5 INIT_OUT6
+ INIT_STO0 INIT_STO1 INIT_STO2 INIT_STO3 INIT_STO4 INIT_STO5 INIT_STO6

xcore LX VIN VOUT VSTO VSS VDD VDD VDD VDD VREF
+ NSHOT0 NSHOT1 NSHOT2 NSHOT3 NSHOT4 START
+ FIRE BIAS_EN DIV_EN CMP_CLK ZRST SEL PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6
+ HI UP osstegdrive_core

xctrl BIAS_EN CLK CMP_CLK COLD DIV_EN FIRE HI
+ INIT_OUT0 INIT_OUT1 INIT_OUT2 INIT_OUT3 INIT_OUT4 INIT_OUT5 INIT_OUT6
+ INIT_STO0 INIT_STO1 INIT_STO2 INIT_STO3 INIT_STO4 INIT_STO5 INIT_STO6
+ NCODE0 NCODE1 NCODE2 NCODE3 NCODE4 NSHOT0 NSHOT1 NSHOT2 NSHOT3 NSHOT4
+ PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6
+ RST_N SEL START UP ZRST VDD VSS ctrl

* estimated wire loads
CWFIRE  FIRE    VSS 5f
CWSEL   SEL     VSS 10f
CWSTART START   VSS 5f
CWHI    HI      VSS 5f
CWUP    UP      VSS 5f

.ends osstegdrive
