cmp_out threshold, kickback and delay with the divider in place
* ---------------------------------------------------------------------------
* cmp_out.sp  Rail decision threshold, kickback and delay
* ---------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/divider.spice
.include ../circuits/cmp_out.spice

.param vdd = 1.5

* supply
VDD VDD 0 {vdd}

* rail under test
VRAIL RAILS 0 1.5
VSTEP RAILT RAILS PWL(0 0  40u 0  40.1u -0.04  80u -0.04  80.1u 0.001  120u 0.001  120.1u -0.04
+                      160u -0.04  160.1u 0.02)
RRAIL RAILT VOUT 1
CRAIL VOUT  0    47n

* reference
VREF  REFS 0 0.75
RREF  REFS INN 10k

* frame controls, one frame every 40 us
VENS  ENS  0 PULSE(0 {vdd} 1u  1n 1n 15u 40u)
VCLKS CLKS 0 PULSE(0 {vdd} 11u 1n 1n 5u  40u)
XBEN  ENS  0 0 VDD VDD EN  sky130_fd_sc_hd__buf_2
XBCLK CLKS 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2

* device under test
XDIV VOUT EN VDIV 0 divider
XDUT VDIV INN CLK HI VDD 0 cmp_out
XLOAD HI 0 0 VDD VDD HIL sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vout) v(vdiv) v(inn) v(xdut.gn) v(hi) v(clk) v(vdd) v(xdut.oa) v(xdut.ob)

* threshold search on the rail, one decision a run
* The range is wider than the rail's 1.44 to 1.56 V, so that a threshold
* outside regulation is still measured rather than only refused.
let low = 1.30
let high = 1.70
let step = 0
while step < 15
  let middle = 0.5*(low + high)
  alter vrail dc = $&middle
  tran 5n 16u 0 100n
  meas tran vhi find v(hi) at=15.5u
  meas tran vsup find v(vdd) at=15.5u
  if vhi > 0.5*vsup
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
if (low < 1.301) | (high > 1.699)
  echo "error: threshold outside the search range"
  quit 1
end
let threshold = 0.5*(low + high)
let offset_mV = 1000*(threshold/2 - 0.75)

* kickback 0.5 mV above the threshold, delay 10 mV above it
* Frames 2 and 4 decide low, so frames 3 and 5 must set HI.
alter vrail dc = $&threshold
tran 5n 176u 0 100n
meas tran vsup find v(vdd) at=90u
let vmid = 0.5*vsup
meas tran vlow2 find v(hi) at=70u
meas tran vhigh3 find v(hi) at=110u
meas tran vlow4 find v(hi) at=150u
meas tran vp_start find v(vdiv) at=90.9u
meas tran vn_start find v(xdut.gn) at=90.9u
meas tran vp_dec find v(vdiv) when v(xdut.oa)=vmid fall=1 from=90u
meas tran vn_dec find v(xdut.gn) when v(xdut.oa)=vmid fall=1 from=90u
meas tran t_clk when v(clk)=vmid rise=5
meas tran t_hi when v(hi)=vmid rise=1 from=170u
if (vlow2 > vmid) | (vhigh3 < vmid) | (vlow4 > vmid)
  echo "error: a check frame decided the wrong way"
  quit 1
end
let kick_mV = 1000*((vp_dec - vp_start) - (vn_dec - vn_start))
let delay_ns = 1e9*(t_hi - t_clk)
print offset_mV kick_mV delay_ns
.endc
.end
