divider settling, ratio and power
* ---------------------------------------------------------------------------
* divider.sp  Settling, ratio and power of the gated divider
* ---------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/divider.spice
.include ../circuits/cmp_out.spice

.param vdd = 1.5

* rail, with the output capacitor
VSUP  SUP  0 {vdd}
RRAIL SUP  VOUT 1
CRAIL VOUT 0 47n

* enable: a long first pulse for settling and ratio, then one 15 us frame
VLOG  VLOG 0 {vdd}
VEN   ENIN 0 PWL(0 0  10u 0  10.1u {vdd}  70u {vdd}  70.1u 0  330u 0  330.1u {vdd}
+                345u {vdd}  345.1u 0)
XBUF  ENIN 0 0 VLOG VLOG EN sky130_fd_sc_hd__buf_2

* device under test, loaded by the comparator with its clock held low
VREF  REFS 0 0.75
RREF  REFS INN 10k
XDUT  VOUT EN VDIV 0 divider
XCMP  VDIV INN 0 HI VLOG 0 cmp_out

.control
set num_threads=1
save v(vout) v(vdiv) v(en) v(vlog) i(vsup)
tran 20n 650u

* settling 10 us after EN, against the value after 58 us
meas tran vlogic find v(vlog) at=5u
let vhalf = 0.5*vlogic
meas tran t_en when v(en)=vhalf rise=1
let t_dec = t_en + 10u
meas tran v_settle find v(vdiv) at=$&t_dec
meas tran v_final find v(vdiv) at=69u
meas tran v_rail find v(vout) at=69u
let settle_mV = 1000*abs(v_settle - v_final)
let ratio_err_pct = 100*(v_final/v_rail - 0.5)/0.5

* rail power over one 320 us frame
meas tran q_frame integ i(vsup) from=325u to=645u
let div_nW = -1e9*q_frame*v_rail/320u

print settle_mV ratio_err_pct div_nW
.endc
.end
