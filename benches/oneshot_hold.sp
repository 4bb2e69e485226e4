oneshot packet hold with FIRE and BIAS_EN cleared early
* ---------------------------------------------------------------------------
* oneshot_hold.sp  One-shot finishing a packet that FIRE has left
* ---------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/oneshot.spice

.param vdd  = 1.5
.param cut  = 0
.param tcut = 10.3u

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* One real frame at NCODE 13 and PCODE 40. A reset during the packet clears
* FIRE and BIAS_EN together at tcut when cut is 1.
VSUP  VDD  0 {vdd}
VLOG  VLOG 0 {vdd}

VFIRS FIRS 0    PWL(0 0  10u 0  10.001u {vdd}  15u {vdd}  15.001u 0)
VENS  ENS  0    PWL(0 0  5u 0  5.001u {vdd}  15u {vdd}  15.001u 0)
VCUTF FIRX FIRS PWL(0 0  {tcut} 0  {tcut + 1n} {-cut*vdd}  15.01u {-cut*vdd}  15.011u 0)
VCUTE ENX  ENS  PWL(0 0  {tcut} 0  {tcut + 1n} {-cut*vdd}  15.01u {-cut*vdd}  15.011u 0)
XBFIR FIRX 0 0 VLOG VLOG FIRE    sky130_fd_sc_hd__buf_2
XBEN  ENX  0 0 VLOG VLOG BIAS_EN sky130_fd_sc_hd__buf_2

* NCODE 13 and PCODE 40
XIN0  0    0 0 VLOG VLOG NCODE0 sky130_fd_sc_hd__inv_1
XIN1  VLOG 0 0 VLOG VLOG NCODE1 sky130_fd_sc_hd__inv_1
XIN2  0    0 0 VLOG VLOG NCODE2 sky130_fd_sc_hd__inv_1
XIN3  0    0 0 VLOG VLOG NCODE3 sky130_fd_sc_hd__inv_1
XIN4  VLOG 0 0 VLOG VLOG NCODE4 sky130_fd_sc_hd__inv_1
XIP0  VLOG 0 0 VLOG VLOG PCODE0 sky130_fd_sc_hd__inv_1
XIP1  VLOG 0 0 VLOG VLOG PCODE1 sky130_fd_sc_hd__inv_1
XIP2  VLOG 0 0 VLOG VLOG PCODE2 sky130_fd_sc_hd__inv_1
XIP3  0    0 0 VLOG VLOG PCODE3 sky130_fd_sc_hd__inv_1
XIP4  VLOG 0 0 VLOG VLOG PCODE4 sky130_fd_sc_hd__inv_1
XIP5  0    0 0 VLOG VLOG PCODE5 sky130_fd_sc_hd__inv_1
XIP6  VLOG 0 0 VLOG VLOG PCODE6 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Device under test and its neighbours
* ---------------------------------------------------------------------------
XDUT FIRE NCODE0 NCODE1 NCODE2 NCODE3 NCODE4 PCODE0 PCODE1 PCODE2 PCODE3
+ PCODE4 PCODE5 PCODE6 BIAS_EN 0 DECIDED NOFF NON PON STROBE DAMP VDD 0 oneshot

* NOFF stands in for the MN gate sense, about 0.3 ns after NON falls
XNSEN NON   0 0 VLOG VLOG NONI  sky130_fd_sc_hd__inv_1
XNDLY NONI  0 0 VLOG VLOG NOFF  sky130_fd_sc_hd__buf_1
CNSEN NONI  0 10f

* DECIDED stands in for the ZCS comparator, about 1 ns after STROBE rises
XDEC1 STROBE 0 0 VLOG VLOG DEC1 sky130_fd_sc_hd__inv_1
XDEC2 DEC1   0 0 VLOG VLOG DEC2 sky130_fd_sc_hd__inv_1
XDEC3 DEC2   0 0 VLOG VLOG DEC3 sky130_fd_sc_hd__inv_1
XDEC4 DEC3   0 0 VLOG VLOG DECIDED sky130_fd_sc_hd__inv_1
CDEC1 DEC1   0 20f
CDEC2 DEC2   0 20f
CDEC3 DEC3   0 20f

* driver inputs and the comparator clock
XLNON NON    0 0 VLOG VLOG LNON  sky130_fd_sc_hd__inv_1
XLPON PON    0 0 VLOG VLOG LPON  sky130_fd_sc_hd__inv_1
XLDMP DAMP   0 0 VLOG VLOG LDAMP sky130_fd_sc_hd__inv_1
CLSTR STROBE 0 20f

.control
set num_threads=1

* figures and loop state live in the constants plot, which outlasts each run
let hold_err_ns = -1
let ref_n = -1
let ref_p = -1
let tcut_non = -1
let tcut_pon = -1
let cut_run = 0

* The whole packet, then with FIRE and BIAS_EN cleared half-way through NON
* and half-way through PON. A 2 ns step keeps the widths of separate runs
* within 0.1 ns of each other.
option chgtol=1e-15 method=gear
save v(vdd) v(fire) v(non) v(pon) v(strobe) v(damp)
while cut_run lt 3
  if cut_run eq 1
    alterparam cut = 1
    alterparam tcut = $&tcut_non
  end
  if cut_run eq 2
    alterparam tcut = $&tcut_pon
  end
  if cut_run gt 0
    reset
    option chgtol=1e-15 method=gear
  end
  tran 1n 16u 0 2n
  meas tran vsup find v(vdd) at=1u
  let vmid = 0.5*vsup
  let h_non_r = -1
  let h_non_f = -1
  let h_pon_r = -1
  let h_pon_f = -1
  let h_str_r = -1
  let h_damp_r = -1
  meas tran h_non_r  when v(non)=vmid rise=1
  meas tran h_non_f  when v(non)=vmid fall=1
  meas tran h_pon_r  when v(pon)=vmid rise=1
  meas tran h_pon_f  when v(pon)=vmid fall=1
  meas tran h_str_r  when v(strobe)=vmid rise=1
  meas tran h_damp_r when v(damp)=vmid rise=1 from=10.1u
  let non_ok = (h_non_r gt 10u) and (h_non_f gt h_non_r)
  let pon_ok = non_ok and (h_pon_r gt h_non_f) and (h_pon_f gt h_pon_r)
  let held = pon_ok and (h_str_r gt h_pon_f) and (h_damp_r gt h_str_r)
  if cut_run eq 0
    if held eq 0
      echo "error: the whole packet did not run its sequence"
      quit 1
    end
    let ref_n = 1e9*(h_non_f - h_non_r)
    let ref_p = 1e9*(h_pon_f - h_pon_r)
    let tcut_non = 0.5*(h_non_r + h_non_f)
    let tcut_pon = 0.5*(h_pon_r + h_pon_f)
  else
    * A phase that never ran, or a packet that never reached DAMP, counts
    * as an on-time lost whole.
    let err_n = ref_n
    let err_p = ref_p
    if non_ok
      let err_n = abs(1e9*(h_non_f - h_non_r) - ref_n)
    end
    if pon_ok and held
      let err_p = abs(1e9*(h_pon_f - h_pon_r) - ref_p)
    end
    if err_n gt hold_err_ns
      let hold_err_ns = err_n
    end
    if err_p gt hold_err_ns
      let hold_err_ns = err_p
    end
  end
  destroy all
  let cut_run = cut_run + 1
end

echo "hold_err_ns = $&hold_err_ns"
.endc
.end
