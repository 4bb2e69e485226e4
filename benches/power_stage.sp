power_stage testbench: switch drops, on resistance and idle leakage
* ---------------------------------------------------------------------------
* power_stage.sp  Switch drops, on resistance and idle leakage
* ---------------------------------------------------------------------------
* Four copies of the stage are held in the four static states, so a single
* operating point gives every figure. Gates are set through kit inverters
* on their own rail, so that only the stage's own currents are counted.

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vsto = 1.0
.param vin  = 0.3

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VDRV  vdrv 0 {vdd}
VLOW  low  0 0
VHIGH high 0 {vdd}

* ---------------------------------------------------------------------------
* Idle: MD on, LX at VIN, every other switch off
* ---------------------------------------------------------------------------
VOUT1 vout1 0 {vdd}
VSTO1 vsto1 0 {vsto}
VIN1  vin1  0 {vin}
Xgn1  high 0 0 vdrv vdrv gn1  sky130_fd_sc_hd__inv_2
Xgpo1 low  0 0 vdrv vdrv gpo1 sky130_fd_sc_hd__inv_2
Xgps1 low  0 0 vdrv vdrv gps1 sky130_fd_sc_hd__inv_2
Xgd1  low  0 0 vdrv vdrv gd1  sky130_fd_sc_hd__inv_2
Xidle lx1 vin1 vout1 vsto1 0 gn1 gpo1 gps1 gd1 power_stage

* ---------------------------------------------------------------------------
* MN on at peak current
* ---------------------------------------------------------------------------
VOUT2 vout2 0 {vdd}
VSTO2 vsto2 0 {vsto}
VIN2  vin2  0 {vin}
IMN   0 lx2 9.7m
Xgn2  low  0 0 vdrv vdrv gn2  sky130_fd_sc_hd__inv_2
Xgpo2 low  0 0 vdrv vdrv gpo2 sky130_fd_sc_hd__inv_2
Xgps2 low  0 0 vdrv vdrv gps2 sky130_fd_sc_hd__inv_2
Xgd2  high 0 0 vdrv vdrv gd2  sky130_fd_sc_hd__inv_2
Xnmos lx2 vin2 vout2 vsto2 0 gn2 gpo2 gps2 gd2 power_stage

* ---------------------------------------------------------------------------
* MPO on, current into the rail
* ---------------------------------------------------------------------------
VOUT3 vout3 0 {vdd}
VSTO3 vsto3 0 {vsto}
VIN3  vin3  0 {vin}
IMPO  0 lx3 9.5m
Xgn3  high 0 0 vdrv vdrv gn3  sky130_fd_sc_hd__inv_2
Xgpo3 high 0 0 vdrv vdrv gpo3 sky130_fd_sc_hd__inv_2
Xgps3 low  0 0 vdrv vdrv gps3 sky130_fd_sc_hd__inv_2
Xgd3  high 0 0 vdrv vdrv gd3  sky130_fd_sc_hd__inv_2
Xout  lx3 vin3 vout3 vsto3 0 gn3 gpo3 gps3 gd3 power_stage

* ---------------------------------------------------------------------------
* MPS on, current into storage
* ---------------------------------------------------------------------------
VOUT4 vout4 0 {vdd}
VSTO4 vsto4 0 {vsto}
VIN4  vin4  0 {vin}
IMPS  0 lx4 9.5m
Xgn4  high 0 0 vdrv vdrv gn4  sky130_fd_sc_hd__inv_2
Xgpo4 low  0 0 vdrv vdrv gpo4 sky130_fd_sc_hd__inv_2
Xgps4 high 0 0 vdrv vdrv gps4 sky130_fd_sc_hd__inv_2
Xgd4  high 0 0 vdrv vdrv gd4  sky130_fd_sc_hd__inv_2
Xsto  lx4 vin4 vout4 vsto4 0 gn4 gpo4 gps4 gd4 power_stage

.control
set num_threads=1
op

* figures
let mn_ron_ohm   = v(lx2) / 9.7m
let mpo_drop_mV  = (v(lx3) - v(vout3)) * 1000
let mps_drop_mV  = (v(lx4) - v(vsto4)) * 1000
let leak_nW      = -(v(vout1)*i(vout1) + v(vsto1)*i(vsto1) + v(vin1)*i(vin1)) * 1e9
let lx_idle_mV   = (v(lx1) - v(vin1)) * 1000
print mn_ron_ohm
print mpo_drop_mV
print mps_drop_mV
print leak_nW
print lx_idle_mV
.endc

.end
