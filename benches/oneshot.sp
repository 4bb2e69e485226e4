oneshot on-times, code steps, drift, wake and power
* ---------------------------------------------------------------------------
* oneshot.sp  On-times, code steps, drift, wake and power of the one-shot
* ---------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/oneshot.spice

.param vdd = 1.5

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* One real frame (NCODE 13, PCODE 40) until 320 us, then two short frames at
* NCODE 0 and 31, then 128 short frames of 3.2 us that count PCODE up from 0
* with NCODE at 0. Codes change only while FIRE and BIAS_EN are low.
VSUP  VDD  0 {vdd}
VLOG  VLOG 0 {vdd}

* frame controls
VFIRA FIRA 0    PWL(0 0  10u 0  10.001u {vdd}  15u {vdd}  15.001u 0
+                   320.4u 0  320.401u {vdd}  323u {vdd}  323.001u 0
+                   323.6u 0  323.601u {vdd}  326.2u {vdd}  326.201u 0)
VFIRB FIRS FIRA PULSE(0 {vdd} 326.8u 1n 1n 2.599u 3.2u)
VENA  ENA  0    PWL(0 0  5u 0  5.001u {vdd}  15u {vdd}  15.001u 0
+                   320.2u 0  320.201u {vdd}  323u {vdd}  323.001u 0
+                   323.4u 0  323.401u {vdd}  326.2u {vdd}  326.201u 0)
VENB  ENS  ENA  PULSE(0 {vdd} 326.6u 1n 1n 2.799u 3.2u)
XBFIR FIRS 0 0 VLOG VLOG FIRE    sky130_fd_sc_hd__buf_2
XBEN  ENS  0 0 VLOG VLOG BIAS_EN sky130_fd_sc_hd__buf_2

* NCODE: 13, then 0, then 31, then 0 (sources hold the complement)
VN0   N0B  0 PWL(0 0  320u 0  320.001u {vdd}  323.2u {vdd}  323.201u 0  326.4u 0  326.401u {vdd})
VN1   N1B  0 PWL(0 {vdd}  323.2u {vdd}  323.201u 0  326.4u 0  326.401u {vdd})
XIN0  N0B  0 0 VLOG VLOG NCODE0 sky130_fd_sc_hd__inv_1
XIN1  N1B  0 0 VLOG VLOG NCODE1 sky130_fd_sc_hd__inv_1
XIN2  N0B  0 0 VLOG VLOG NCODE2 sky130_fd_sc_hd__inv_1
XIN3  N0B  0 0 VLOG VLOG NCODE3 sky130_fd_sc_hd__inv_1
XIN4  N1B  0 0 VLOG VLOG NCODE4 sky130_fd_sc_hd__inv_1

* PCODE: 40 until the sweep, then a binary count, one step a frame
VFIX  PFIX 0    PWL(0 0  326.4u 0  326.401u {vdd})
VP0   P0B  0    PULSE({vdd} 0 329.6u 1n 1n 3.199u 6.4u)
VP1   P1B  0    PULSE({vdd} 0 332.8u 1n 1n 6.399u 12.8u)
VP2   P2B  0    PULSE({vdd} 0 339.2u 1n 1n 12.799u 25.6u)
VP3   P3B  PFIX PULSE(0 {-vdd} 352.0u 1n 1n 25.599u 51.2u)
VP4   P4B  0    PULSE({vdd} 0 377.6u 1n 1n 51.199u 102.4u)
VP5   P5B  PFIX PULSE(0 {-vdd} 428.8u 1n 1n 102.399u 204.8u)
VP6   P6B  0    PULSE({vdd} 0 531.2u 1n 1n 204.799u 409.6u)
XIP0  P0B  0 0 VLOG VLOG PCODE0 sky130_fd_sc_hd__inv_1
XIP1  P1B  0 0 VLOG VLOG PCODE1 sky130_fd_sc_hd__inv_1
XIP2  P2B  0 0 VLOG VLOG PCODE2 sky130_fd_sc_hd__inv_1
XIP3  P3B  0 0 VLOG VLOG PCODE3 sky130_fd_sc_hd__inv_1
XIP4  P4B  0 0 VLOG VLOG PCODE4 sky130_fd_sc_hd__inv_1
XIP5  P5B  0 0 VLOG VLOG PCODE5 sky130_fd_sc_hd__inv_1
XIP6  P6B  0 0 VLOG VLOG PCODE6 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Device under test and its neighbours
* ---------------------------------------------------------------------------
XDUT FIRE NCODE0 NCODE1 NCODE2 NCODE3 NCODE4 PCODE0 PCODE1 PCODE2 PCODE3
+ PCODE4 PCODE5 PCODE6 BIAS_EN 0 DECIDED NOFF NON PON STROBE DAMP VDD 0 oneshot

* DECIDED stands in for the ZCS comparator, about 1 ns after STROBE rises
XDEC1 STROBE 0 0 VLOG VLOG DEC1 sky130_fd_sc_hd__inv_1
XDEC2 DEC1   0 0 VLOG VLOG DEC2 sky130_fd_sc_hd__inv_1
XDEC3 DEC2   0 0 VLOG VLOG DEC3 sky130_fd_sc_hd__inv_1
XDEC4 DEC3   0 0 VLOG VLOG DECIDED sky130_fd_sc_hd__inv_1
CDEC1 DEC1   0 20f
CDEC2 DEC2   0 20f
CDEC3 DEC3   0 20f

* NOFF stands in for the MN gate sense, about 0.3 ns after NON falls
XNSEN NON   0 0 VLOG VLOG NONI  sky130_fd_sc_hd__inv_1
XNDLY NONI  0 0 VLOG VLOG NOFF  sky130_fd_sc_hd__buf_1
CNSEN NONI  0 10f

* driver inputs and the comparator clock
XLNON NON    0 0 VLOG VLOG LNON  sky130_fd_sc_hd__inv_1
XLPON PON    0 0 VLOG VLOG LPON  sky130_fd_sc_hd__inv_1
XLDMP DAMP   0 0 VLOG VLOG LDAMP sky130_fd_sc_hd__inv_1
CLSTR STROBE 0 20f

.control
set num_threads=1

* figures and loop state live in the constants plot, which outlasts each run
let step_max_ns = -1
let step_min_ns = -1
let tp_min_ns = -1
let tp_max_ns = -1
let tn_min_ns = -1
let tn_max_ns = -1
let tn_ns = -1
let drift_pct = 0
let wake_ns = -1
let os_nW = -1
let leak_nA = -1
let noff_pon_ns = -1
let strobe_delay_ns = -1
let strobe_ns = -1
let damp_ns = -1
let tp = vector(128)
let code = 0
let rails = vector(3)
let rails[0] = 1.44
let rails[1] = 1.56
let rails[2] = 1.5
let tn_run = vector(3)
let run = 0

* Gear and a tenth of the default chgtol keep the code steps smooth to about
* 0.1 ns. The default options leave steps jittering by 0.5 ns.
option chgtol=1e-15 method=gear
save v(vdd) v(fire) v(bias_en) v(non) v(noff) v(pon) v(strobe) v(damp) v(decided) v(xdut.vth) i(vsup)
tran 1n 736.4u 0 1u

* ---------------------------------------------------------------------------
* Real frame
* ---------------------------------------------------------------------------
meas tran vsup find v(vdd) at=1u
let vmid = 0.5*vsup
let t_en = -1
let t_fire = -1
let t_non_r = -1
let t_non_f = -1
let t_noff_r = -1
let t_pon_r = -1
let t_pon_f = -1
let t_str_r = -1
let t_str_f = -1
let t_damp_f = -1
let t_damp_r = -1
let t_wake = -1
meas tran t_en     when v(bias_en)=vmid rise=1
meas tran t_fire   when v(fire)=vmid rise=1
meas tran t_damp_f when v(damp)=vmid fall=1
meas tran t_non_r  when v(non)=vmid rise=1
meas tran t_non_f  when v(non)=vmid fall=1
meas tran t_noff_r when v(noff)=vmid rise=1 from=10.1u
meas tran t_pon_r  when v(pon)=vmid rise=1
meas tran t_pon_f  when v(pon)=vmid fall=1
meas tran t_str_r  when v(strobe)=vmid rise=1
meas tran t_str_f  when v(strobe)=vmid fall=1
meas tran t_damp_r when v(damp)=vmid rise=1 from=10.1u
meas tran vth_final find v(xdut.vth) at=9.9u
let vth_wake = 0.99*vth_final
meas tran t_wake   when v(xdut.vth)=vth_wake rise=1 from=5u
meas tran q_frame  integ i(vsup) from=0 to=320u
meas tran i_idle   avg i(vsup) from=100u to=300u

let order = (t_en gt 0) and (t_wake gt t_en) and (t_fire gt t_wake) and (t_damp_f gt t_fire)
let order = order and (t_non_r gt t_damp_f) and (t_non_f gt t_non_r) and (t_noff_r gt t_non_f)
let order = order and (t_pon_r gt t_non_f) and (t_pon_f gt t_pon_r) and (t_str_r gt t_pon_f)
let order = order and (t_str_f gt t_str_r) and (t_damp_r gt t_str_r) and (t_damp_r lt 15u)
if order eq 0
  echo "error: the real frame did not run its sequence in order"
  quit 1
end

let tn_ns = 1e9*(t_non_f - t_non_r)
let wake_ns = 1e9*(t_wake - t_en)
let os_nW = -1e9*q_frame*vsup/320u
let leak_nA = -1e9*i_idle
let noff_pon_ns = 1e9*(t_pon_r - t_noff_r)
let strobe_delay_ns = 1e9*(t_str_r - t_pon_f)
let strobe_ns = 1e9*(t_str_f - t_str_r)
let damp_ns = 1e9*(t_damp_r - t_str_r)

* ---------------------------------------------------------------------------
* NMOS code range
* ---------------------------------------------------------------------------
* A time near 320 us prints to 0.1 ns only, so widths come from trig and targ.
let t_n0_r = -1
let t_n31_r = -1
let t_n31_f = -1
let w_n0 = -1
let w_n31 = -1
meas tran t_n0_r  when v(non)=vmid rise=1 from=320u
meas tran t_n31_r when v(non)=vmid rise=1 from=323.2u
meas tran t_n31_f when v(non)=vmid fall=1 from=323.2u
meas tran w_n0  trig v(non) val=vmid rise=1 td=320u targ v(non) val=vmid fall=1 td=320u
meas tran w_n31 trig v(non) val=vmid rise=1 td=323.2u targ v(non) val=vmid fall=1 td=323.2u
if (t_n0_r lt 320u) or (t_n31_r lt 323.2u) or (t_n31_f gt 326.4u) or (w_n0 le 0) or (w_n31 le 0)
  echo "error: a short frame lost its NMOS on-time"
  quit 1
end
let tn_min_ns = 1e9*w_n0
let tn_max_ns = 1e9*w_n31

* ---------------------------------------------------------------------------
* PMOS code sweep
* ---------------------------------------------------------------------------
let t_pr = -1
let t_pf = -1
let w_p = -1
while code lt 128
  let start = 326.4u + 3.2u*code
  let stop = start + 3.2u
  meas tran t_pr when v(pon)=vmid rise=1 from=$&start
  meas tran t_pf when v(pon)=vmid fall=1 from=$&start
  meas tran w_p trig v(pon) val=vmid rise=1 td=$&start targ v(pon) val=vmid fall=1 td=$&start
  if (t_pr lt start) or (t_pf lt t_pr) or (t_pf gt stop) or (w_p le 0)
    echo "error: PCODE $&code gave no PMOS on-time in its frame"
    quit 1
  end
  let tp[code] = 1e9*w_p
  let code = code + 1
end
let steps = tp[1,127] - tp[0,126]
let step_max_ns = vecmax(steps)
let step_min_ns = vecmin(steps)
let tp_min_ns = tp[0]
let tp_max_ns = tp[127]
destroy all

* ---------------------------------------------------------------------------
* Drift after trim
* ---------------------------------------------------------------------------
* Rail at 1.44 and 1.56 V at the corner's own temperature, then the trim
* point of 27 C and 1.5 V, all at the corner's process.
while run lt 3
  let rail = rails[run]
  if run eq 2
    option temp=27
  end
  alter vsup dc = $&rail
  alter vlog dc = $&rail
  tran 1n 13u 0 1u
  let vmid = 0.5*rail
  let t_dr = -1
  let t_df = -1
  meas tran t_dr when v(non)=vmid rise=1
  meas tran t_df when v(non)=vmid fall=1
  if (t_dr lt 10u) or (t_df lt t_dr)
    echo "error: no NMOS on-time in drift run $&run"
    quit 1
  end
  let tn_run[run] = 1e9*(t_df - t_dr)
  destroy all
  let run = run + 1
end
let drift_low = 100*(tn_run[0] - tn_run[2])/tn_run[2]
let drift_high = 100*(tn_run[1] - tn_run[2])/tn_run[2]
let drift_pct = drift_low
if abs(drift_high) gt abs(drift_low)
  let drift_pct = drift_high
end

* figures, by echo so that each name keeps its case
echo "step_max_ns = $&step_max_ns"
echo "step_min_ns = $&step_min_ns"
echo "tp_min_ns = $&tp_min_ns"
echo "tp_max_ns = $&tp_max_ns"
echo "tn_min_ns = $&tn_min_ns"
echo "tn_max_ns = $&tn_max_ns"
echo "tn_ns = $&tn_ns"
echo "drift_pct = $&drift_pct"
echo "wake_ns = $&wake_ns"
echo "os_nW = $&os_nw"
echo "leak_nA = $&leak_na"
echo "noff_pon_ns = $&noff_pon_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "strobe_ns = $&strobe_ns"
echo "damp_ns = $&damp_ns"
.endc
.end
