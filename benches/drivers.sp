drivers testbench: one packet to each node, dead time and driver energy
* ---------------------------------------------------------------------------
* drivers.sp  Dead time, LX overshoot and driver energy
* ---------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* Packet
* ---------------------------------------------------------------------------
.param vsto  = 1.0
.param vin   = 0.3
.param lind  = 22u
.param tn    = 713n
.param ipk   = {vin*tn/lind}

* PMOS windows end near zero current, with about 0.1 V across MPS
.param tpout = {lind*ipk/(vdd - vin)}
.param tpsto = {lind*ipk/(vsto + 0.1 - vin)}
.param edge  = 100p

* DAMP falls as NON rises, and rises as the PMOS window closes, so that both
* interlocks are exercised
.param fire1 = 100n
.param nof1  = {fire1 + tn}
.param pof1  = {nof1 + 1.5n + tpout}
.param sel2  = 1.6u
.param fire2 = 2u
.param nof2  = {fire2 + tn}
.param pof2  = {nof2 + 1.5n + tpsto}

* ---------------------------------------------------------------------------
* Supplies, package and inductor
* ---------------------------------------------------------------------------
VDRV   vdd    0 {vdd}
VLOGIC vlogic 0 {vdd}

VOUTS vout_ext 0 {vdd}
LOUT  vout_ext vout_pin 1n
ROUT  vout_pin vout     50m
VSTOS vsto_ext 0 {vsto}
LSTO  vsto_ext vsto_pin 1n
RSTO  vsto_pin vsto     50m
VINS  vin_ext  0 {vin}
LVIN  vin_ext  vin_pin  1n
RVIN  vin_pin  vin      50m

LIND  vin_ext  ind      22u
RIND  ind      lx_pin   0.22
LLX   lx_pin   lx_bond  1n
RLX   lx_bond  lx       50m
CPAD  lx       0        2p

* ---------------------------------------------------------------------------
* Stimulus through kit cells
* ---------------------------------------------------------------------------
VDAMPI damp_in 0 pwl(0 {vdd} {fire1} {vdd} {fire1+edge} 0 {pof1} 0 {pof1+edge} {vdd}
+                    {fire2} {vdd} {fire2+edge} 0 {pof2} 0 {pof2+edge} {vdd})
VNONI  non_in  0 pwl(0 0 {fire1} 0 {fire1+edge} {vdd} {nof1} {vdd} {nof1+edge} 0
+                    {fire2} 0 {fire2+edge} {vdd} {nof2} {vdd} {nof2+edge} 0)
VWINI  win_in  0 pwl(0 0 500n 0 {500n+edge} {vdd} {pof1} {vdd} {pof1+edge} 0
+                    2.4u 0 {2.4u+edge} {vdd} {pof2} {vdd} {pof2+edge} 0)
VSELI  sel_in  0 pwl(0 0 {sel2} 0 {sel2+edge} {vdd})

XBDAMP damp_in 0 0 vlogic vlogic damp   sky130_fd_sc_hd__buf_2
XBNON  non_in  0 0 vlogic vlogic non    sky130_fd_sc_hd__buf_2
XBWIN  win_in  0 0 vlogic vlogic window sky130_fd_sc_hd__buf_2
XBSEL  sel_in  0 0 vlogic vlogic sel    sky130_fd_sc_hd__buf_2

* one-shot reaction to NOFF
XPON noff window 0 0 vlogic vlogic pon sky130_fd_sc_hd__and2_1

* ---------------------------------------------------------------------------
* Drivers and their switches
* ---------------------------------------------------------------------------
XDRV non pon sel damp gn gpo gps gd noff vdd 0 drivers
XPWR lx vin vout vsto 0 gn gpo gps gd power_stage

* ---------------------------------------------------------------------------
* Threshold replicas
* ---------------------------------------------------------------------------
* MN is taken as off below Vtn and a PMOS as on below VDD - |Vtp|. Both are
* found at the run's corner, at 100 nA x W/L with the drain at the far rail,
* on an MN finger and an MPO finger whose gates ramp before the first packet.
VREPN  repn_d 0 {vdd}
VREPNG repn_g 0 pwl(0 0 90n 1.2)
XREPN  repn_d repn_g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
VREPP  repp_d 0 0
VREPPG repp_g 0 pwl(0 {vdd} 90n {vdd-1.2})
VREPPS repp_s 0 {vdd}
XREPP  repp_d repp_g repp_s repp_s sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save v(non) v(pon) v(gn) v(gpo) v(gps) v(gd) v(lx) i(vdrv) i(vrepn) i(vrepp) v(repn_g) v(repp_g) v(repp_s)
tran 20p 3.5u 0 0.5n

* thresholds
let ok = 1
let irepn = -i(vrepn)
let irepp = i(vrepp)
let vtn = -1
let vgp = -1
meas tran vtn find v(repn_g) when irepn=3.333u rise=1
meas tran vgp find v(repp_g) when irepp=2u rise=1
if vtn < 0 | vgp < 0
  let ok = 0
end
let supply = v(repp_s)[0]
let vtp = supply - vgp
let vpon = vgp
let vhalf = supply/2
set supply = "$&supply"
set vtn = "$&vtn"
set vtp = "$&vtp"
set vpon = "$&vpon"
set vhalf = "$&vhalf"
let pdrv = -$supply * i(vdrv)

* output packet
let t_non1 = -1
let t_gn1 = -1
let t_po1 = -1
let t_pof1 = -1
let t_gdoff1 = -1
let t_gnon1 = -1
let t_poff1 = -1
let t_gdon1 = -1
let t_nonr1 = -1
let t_lxa = -1
let t_lxb = -1
meas tran t_non1   when v(non)=$vhalf fall=1
meas tran t_nonr1  when v(non)=$vhalf rise=1
meas tran t_gn1    when v(gn)=$vtn fall=1
meas tran t_po1    when v(gpo)=$vpon fall=1
meas tran t_pof1   when v(pon)=$vhalf fall=1
meas tran t_gdoff1 when v(gd)=$vtn fall=1
meas tran t_gnon1  when v(gn)=$vtn rise=1
meas tran t_poff1  when v(gpo)=$vpon rise=1
meas tran t_gdon1  when v(gd)=$vtn rise=1
meas tran t_lxa    when v(lx)=0.2 rise=1 from=$&t_non1
meas tran t_lxb    when v(lx)=0.5 rise=1 from=$&t_non1

* storage packet
let t_non2 = -1
let t_gn2 = -1
let t_ps2 = -1
let t_pof2 = -1
let t_gdoff2 = -1
let t_gnon2 = -1
let t_poff2 = -1
let t_gdon2 = -1
meas tran t_non2   when v(non)=$vhalf fall=2
meas tran t_gn2    when v(gn)=$vtn fall=2
meas tran t_ps2    when v(gps)=$vpon fall=1
meas tran t_pof2   when v(pon)=$vhalf fall=2
meas tran t_gdoff2 when v(gd)=$vtn fall=2
meas tran t_gnon2  when v(gn)=$vtn rise=2
meas tran t_poff2  when v(gps)=$vpon rise=1
meas tran t_gdon2  when v(gd)=$vtn rise=2

* every event must be found, each in its own packet
if t_non1 < 0 | t_gn1 < 0 | t_po1 < 0 | t_pof1 < 0 | t_gdoff1 < 0 | t_gnon1 < 0 | t_poff1 < 0 | t_gdon1 < 0
  let ok = 0
end
if t_nonr1 < 0 | t_lxa < 0 | t_lxb < 0
  let ok = 0
end
if t_non2 < 0 | t_gn2 < 0 | t_ps2 < 0 | t_pof2 < 0 | t_gdoff2 < 0 | t_gnon2 < 0 | t_poff2 < 0 | t_gdon2 < 0
  let ok = 0
end
if t_pof1 > 1.9u | t_gdon1 > 1.9u | t_gdoff2 < 1.9u | t_non2 < 1.9u
  let ok = 0
end

* LX is watched from NON falling to PON falling, through the dead time and
* the whole PMOS conduction
if ok > 0
  let lxo = -1
  let lxs = -1
  let e1 = -1
  let e2 = -1
  meas tran lxo max v(lx) from=$&t_non1 to=$&t_pof1
  meas tran lxs max v(lx) from=$&t_non2 to=$&t_pof2
  meas tran e1 integ pdrv from=50n to=1.55u
  meas tran e2 integ pdrv from=1.95u to=3.45u

* A frame holds one packet cycle, 1.5 us here, and idles for the rest.
  let idle = pdrv[0]
  let dead_out_ns = (t_po1 - t_gn1) * 1e9
  let dead_sto_ns = (t_ps2 - t_gn2) * 1e9
  let dead_ns     = max(dead_out_ns, dead_sto_ns)
  let dead_min_ns = min(dead_out_ns, dead_sto_ns)
  let bbm_gn      = min(t_gnon1 - t_gdoff1, t_gnon2 - t_gdoff2)
  let bbm_gd      = min(t_gdon1 - t_poff1, t_gdon2 - t_poff2)
  let bbm_min_ns  = min(bbm_gn, bbm_gd) * 1e9
  let lx_max_V    = max(lxo, lxs)
  let lx_slew_Vns = 0.3 / (t_lxb - t_lxa) * 1e-9
  let drv_nW      = (3125 * (max(e1, e2) - idle * 1.5u) + idle) * 1e9
  let drv_out_pJ  = e1 * 1e12
  let drv_sto_pJ  = e2 * 1e12
  let drv_idle_nW = idle * 1e9
  let ton_skew_ns = ((t_gn1 - t_gnon1) - (t_non1 - t_nonr1)) * 1e9
  let vtn_V       = $vtn
  let vtp_V       = $vtp
  print dead_ns
  print dead_min_ns
  print dead_out_ns
  print dead_sto_ns
  print bbm_min_ns
  print lx_max_V
  print lx_slew_Vns
  print drv_nW
  print drv_out_pJ
  print drv_sto_pJ
  print drv_idle_nW
  print ton_skew_ns
  print vtn_V
  print vtp_V
else
  echo "drivers: an edge was not found, no figures"
end
.endc

.end
