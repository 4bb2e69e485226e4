oneshot PMOS on-time at each major carry of the code
* ---------------------------------------------------------------------------
* oneshot_carry.sp  One-shot PMOS on-time steps at the code's carries
* ---------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/oneshot.spice

.param vdd = 1.5

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Thirteen short frames of 3.2 us from 5 us, at NCODE 0, with PCODE at
* 0 1 2 3 4 7 8 15 16 31 32 63 64: each code below a carry, then the code
* above it. A binary-weighted array steps most at its carries, and a weight
* out of proportion turns one of these steps negative.
VSUP  VDD  0 {vdd}
VLOG  VLOG 0 {vdd}

VFIRS FIRS 0 PULSE(0 {vdd} 5.4u 1n 1n 2.599u 3.2u)
VENS  ENS  0 PULSE(0 {vdd} 5.2u 1n 1n 2.799u 3.2u)
XBFIR FIRS 0 0 VLOG VLOG FIRE    sky130_fd_sc_hd__buf_2
XBEN  ENS  0 0 VLOG VLOG BIAS_EN sky130_fd_sc_hd__buf_2

* NCODE 0
XIN0  VLOG 0 0 VLOG VLOG NCODE0 sky130_fd_sc_hd__inv_1
XIN1  VLOG 0 0 VLOG VLOG NCODE1 sky130_fd_sc_hd__inv_1
XIN2  VLOG 0 0 VLOG VLOG NCODE2 sky130_fd_sc_hd__inv_1
XIN3  VLOG 0 0 VLOG VLOG NCODE3 sky130_fd_sc_hd__inv_1
XIN4  VLOG 0 0 VLOG VLOG NCODE4 sky130_fd_sc_hd__inv_1

* PCODE, a frame each (sources hold the complement)
VP0   P0B  0 PWL(0 {vdd}  8.2u {vdd}  8.201u 0  11.4u 0  11.401u {vdd}
+                 14.6u {vdd}  14.601u 0  17.8u 0  17.801u {vdd}
+                 21.0u {vdd}  21.001u 0  24.2u 0  24.201u {vdd}
+                 27.4u {vdd}  27.401u 0  30.6u 0  30.601u {vdd}
+                 33.8u {vdd}  33.801u 0  37.0u 0  37.001u {vdd}
+                 40.2u {vdd}  40.201u 0  43.4u 0  43.401u {vdd})
VP1   P1B  0 PWL(0 {vdd}  11.4u {vdd}  11.401u 0  17.8u 0  17.801u {vdd}
+                 21.0u {vdd}  21.001u 0  24.2u 0  24.201u {vdd}
+                 27.4u {vdd}  27.401u 0  30.6u 0  30.601u {vdd}
+                 33.8u {vdd}  33.801u 0  37.0u 0  37.001u {vdd}
+                 40.2u {vdd}  40.201u 0  43.4u 0  43.401u {vdd})
VP2   P2B  0 PWL(0 {vdd}  17.8u {vdd}  17.801u 0  24.2u 0  24.201u {vdd}
+                 27.4u {vdd}  27.401u 0  30.6u 0  30.601u {vdd}
+                 33.8u {vdd}  33.801u 0  37.0u 0  37.001u {vdd}
+                 40.2u {vdd}  40.201u 0  43.4u 0  43.401u {vdd})
VP3   P3B  0 PWL(0 {vdd}  24.2u {vdd}  24.201u 0  30.6u 0  30.601u {vdd}
+                 33.8u {vdd}  33.801u 0  37.0u 0  37.001u {vdd}
+                 40.2u {vdd}  40.201u 0  43.4u 0  43.401u {vdd})
VP4   P4B  0 PWL(0 {vdd}  30.6u {vdd}  30.601u 0  37.0u 0  37.001u {vdd}
+                 40.2u {vdd}  40.201u 0  43.4u 0  43.401u {vdd})
VP5   P5B  0 PWL(0 {vdd}  37.0u {vdd}  37.001u 0  43.4u 0  43.401u {vdd})
VP6   P6B  0 PWL(0 {vdd}  43.4u {vdd}  43.401u 0)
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
let carry_step_min_ns = -1
let tp = vector(13)
let frame = 0
let pair = 0
let step = 0
let i = 0
let j = 0
let low = vector(7)
let high = vector(7)
let low[0] = 0
let high[0] = 1
let low[1] = 1
let high[1] = 2
let low[2] = 3
let high[2] = 4
let low[3] = 5
let high[3] = 6
let low[4] = 7
let high[4] = 8
let low[5] = 9
let high[5] = 10
let low[6] = 11
let high[6] = 12

* Gear and a tenth of the default chgtol, as in the full code sweep
option chgtol=1e-15 method=gear
save v(vdd) v(pon)
tran 1n 46.6u 0 1u
meas tran vsup find v(vdd) at=1u
let vmid = 0.5*vsup

let t_pr = -1
let t_pf = -1
let w_p = -1
while frame lt 13
  let start = 5u + 3.2u*frame
  let stop = start + 3.2u
  meas tran t_pr when v(pon)=vmid rise=1 from=$&start
  meas tran t_pf when v(pon)=vmid fall=1 from=$&start
  meas tran w_p trig v(pon) val=vmid rise=1 td=$&start targ v(pon) val=vmid fall=1 td=$&start
  if (t_pr lt start) or (t_pf lt t_pr) or (t_pf gt stop) or (w_p le 0)
    echo "error: frame $&frame gave no PMOS on-time"
    quit 1
  end
  let tp[frame] = 1e9*w_p
  let frame = frame + 1
end
let pair = 0
while pair lt 7
  let i = low[pair]
  let j = high[pair]
  let step = tp[j] - tp[i]
  if (pair eq 0) or (step lt carry_step_min_ns)
    let carry_step_min_ns = step
  end
  let pair = pair + 1
end
echo "carry_step_min_ns = $&carry_step_min_ns"
.endc
.end
