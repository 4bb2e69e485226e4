cmp_zcs offset and decision delay over one frame
* ---------------------------------------------------------------------------
* cmp_zcs.sp  ZCS comparator offset at the gates and delay
* ---------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/cmp_zcs.spice

.param vdd   = 1.5
.param vin   = 0.3
.param vsto  = 0.8
.param sel   = 0
.param dlx   = 0
.param vnode = {sel*vsto + (1 - sel)*vdd}

* rail, which supplies the block, and the bench's own logic supply
VDD   VDD   0 {vdd}
VLOG  VLOG  0 {vdd}

* input and storage
VVINS VINS  0 {vin}
RVIN  VINS  VIN 20k
CVIN  VIN   0 220n
VSTOS VSTOS 0 {vsto}
RSTO  VSTOS VSTO 1
CSTO  VSTO  0 10u

* frame controls: RST falls and SEL settles at 5 us, STROBE 5 ns after the
* PMOS opens at 10.905 us, RST rises at 15 us
VRSTS RSTS 0 PWL(0 {vdd}  5u {vdd}  5.001u 0  15u 0  15.001u {vdd})
VSELS SELS 0 PWL(0 0  5u 0  5.001u {sel*vdd})
VSTBS STBS 0 PWL(0 0  10.91u 0  10.911u {vdd}  15u {vdd}  15.001u 0)
XBRST RSTS 0 0 VLOG VLOG RST    sky130_fd_sc_hd__buf_2
XBSEL SELS 0 0 VLOG VLOG SEL    sky130_fd_sc_hd__buf_2
XBSTB STBS 0 0 VLOG VLOG STROBE sky130_fd_sc_hd__buf_2

* LX: damped at VIN, NMOS on for 713 ns, PMOS on for 190 ns, open with LX at
* dlx from the node, then damped back to VIN
VLXS LXS 0 PWL(0 {vin}  10u {vin}  10.002u 0  10.713u 0  10.715u {vnode + 0.15}
+               10.905u {vnode + 0.03}  10.907u {vnode + dlx}  10.93u {vnode + dlx}
+               10.95u {0.3*(vnode + dlx) + 0.7*vin}  11u {vin})
RLX  LXS LX 5
CLX  LX  0  12p

* device under test and the controller flop that samples UP at 15 us
XDUT LX VIN VDD VSTO SEL RST STROBE UP DECIDED VDD 0 cmp_zcs
VSMPS SMPS 0 PWL(0 0  15u 0  15.001u {vdd})
XBSMP SMPS 0 0 VLOG VLOG SMP sky130_fd_sc_hd__buf_2
XFLOP SMP UP 0 0 VLOG VLOG UPQ sky130_fd_sc_hd__dfxtp_1
XLDEC DECIDED 0 0 VDD VDD DECL sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(up) v(upq) v(strobe) v(decided) v(vdd) i(vdd) v(lx) v(xdut.gl) v(xdut.gn) v(xdut.clrn)
let gain = 0
let zcs_nW = 0
let low = 0
let high = 0
let step = 0
let threshold = 0
let threshold_sto = 0
let delay_ns = 0
let decided_ns = 0
let sign = -1

* attenuation from the PMOS phase, and supply energy over one frame with
* the idle current taken at 4 us
tran 20n 16u 0 200n
meas tran gl_low find v(xdut.gl) at=10.75u
meas tran gl_high find v(xdut.gl) at=10.9u
meas tran lx_low find v(lx) at=10.75u
meas tran lx_high find v(lx) at=10.9u
meas tran i_idle find i(vdd) at=4u
meas tran q_active integ i(vdd) from=4.5u to=15.5u
meas tran vsup find v(vdd) at=4u
let gain = (gl_high - gl_low)/(lx_high - lx_low)
let zcs_nW = -1e9*vsup*(q_active + i_idle*309u)/320u
destroy all

* threshold search on LX at the decision, output path then storage path
foreach path 0 1
  alterparam sel = $path
  let low = -0.1
  let high = 0.1
  let step = 0
  while step < 12
    let middle = 0.5*(low + high)
    alterparam dlx = $&middle
    reset
    tran 20n 14.95u 0 200n
    meas tran vup find v(up) at=14.9u
    meas tran vsup find v(vdd) at=14.9u
    if vup > 0.5*vsup
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if (low < -0.099) | (high > 0.099)
    echo "error: threshold outside the search range"
    quit 1
  end
  if $path = 0
    let threshold = 0.5*(low + high)
  else
    let threshold_sto = 0.5*(low + high)
  end
end
let offset_mV = 1000*gain*threshold
let offset_sto_mV = 1000*gain*threshold_sto

* delay with 20 mV at the gates past the threshold, both polarities, both paths
while sign < 2
  let path = 0
  while path < 2
    if path = 0
      let level = threshold + sign*0.02/gain
    else
      let level = threshold_sto + sign*0.02/gain
    end
    alterparam dlx = $&level
    alterparam sel = $&path
    reset
    tran 20n 15.5u 0 200n
    meas tran vsup find v(vdd) at=14.9u
    let vmid = 0.5*vsup
    meas tran t_strobe when v(strobe)=vmid rise=1
    meas tran vup find v(up) at=14.9u
    meas tran up_min min v(up) from=10.95u to=14.99u
    meas tran up_max max v(up) from=10.95u to=14.99u
    meas tran up_clear find v(up) at=15.5u
    meas tran up_sampled find v(upq) at=15.5u
    meas tran t_decided when v(decided)=vmid rise=1 from=10.9u
    meas tran decided_clear find v(decided) at=15.5u
    if decided_clear > vmid
      echo "error: DECIDED not cleared after STROBE"
      quit 1
    end
    if sign > 0
      meas tran t_out when v(up)=vmid rise=1 from=10.9u
      if (vup < vmid) | (up_min < vmid) | (up_sampled < vmid)
        echo "error: UP not set and held for a positive input"
        quit 1
      end
    else
      meas tran t_out when v(xdut.clrn)=vmid fall=1 from=10.9u
      if (up_max > vmid) | (up_sampled > vmid)
        echo "error: UP set for a negative input"
        quit 1
      end
    end
    if up_clear > vmid
      echo "error: UP not cleared by RST"
      quit 1
    end
    let delay = 1e9*(t_out - t_strobe)
    if delay > delay_ns
      let delay_ns = delay
    end
    let delay = 1e9*(t_decided - t_strobe)
    if delay > decided_ns
      let decided_ns = delay
    end
    destroy all
    let path = path + 1
  end
  let sign = sign + 2
end

print offset_mV offset_sto_mV delay_ns decided_ns gain zcs_nW
.endc
.end
