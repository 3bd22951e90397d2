vastouch cmpoff: comparator offset and kick at cm = {cm} V
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbb  vddb 0 {vdd}
Vcm  cmref 0 {cm}

* bias line: 1 uA copied 1:1 by a 4/4 nMOS pair into the chip's own 2/4 pMOS
* diode, so pb sits where the channel's does
Iref  vddb nref 1u
XMNR  nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  pb nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB  pb pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_pb pb 0 40f

* strobe: one 1 us clock from 0.3 us, 3 ns edges through 2 kOhm
* The measures in .control are timed from these edges.
Vclk  clk_s  0 PULSE(0 {vdd} 0.3u 3n 3n 997n 10u)
Vclkb clkb_s 0 PULSE({vdd} 0 0.3u 3n 3n 997n 10u)
Rclk  clk_s  cmp_h  2k
Rclkb clkb_s cmp_hb 2k

* integrator, charged through a copy of vt_gm's 0.42/2 drain switch (the same
* charge on opening), floating from 0.1 us
Vamp  amp_s 0 PWL(0 {vdd} 0.1u {vdd} 0.103u 0)
Ramp  amp_s amp_h 2k
Vlev  lev 0 {cm}
Rlev  lev dm 1k
XMO   dm amp_h vint 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xint  vint 0 0 vt_int
cw_vint vint 0 20f

* ladder fed at t3 by a current standing for M1r's drain
* The comparator sits on t3 at every common mode: the other taps then lie below
* V_int, as at the 4 pF boundary, and t3 stays below VDDA up to 1.2 V. t3 has
* the largest Thevenin resistance (1.69 MOhm), so its kick recovers slowest.
* Up to the decision each tap acts as its own 1.75 pF alone, because the
* ladder's time constants (0.5 us and more) are long against the decision.
Ir    vdda t3 0.35u
Xlad  t0 t1 t2 t3 0 vt_ladder

* comparator under test
Xdut  vdda vccd 0 vint t3 cmp_h cmp_hb pb 0 q vt_cmp
Cq    q 0 5f

* the other three comparators, each on its own tap as in the channel
* Their kick lands on V_int too: a plain 24 fF in their place moved the
* nominal offset by 1.5 to 3.4 mV.
Xc0   vdda vccd 0 vint t0 cmp_h cmp_hb pb 0 q0 vt_cmp
Xc1   vdda vccd 0 vint t1 cmp_h cmp_hb pb 0 q1 vt_cmp
Xc2   vdda vccd 0 vint t2 cmp_h cmp_hb pb 0 q2 vt_cmp
Cq0   q0 0 5f
Cq1   q1 0 5f
Cq2   q2 0 5f

* decision: op and om apart
Bsplit split 0 V=abs(v(xdut.op)-v(xdut.om))

* start both SR latches at q = 1, as power-down leaves them
.ic v(xdut.ql)={vdd} v(xdut.qlb)=0 v(xc0.ql)={vdd} v(xc0.qlb)=0
+ v(xc1.ql)={vdd} v(xc1.qlb)=0 v(xc2.ql)={vdd} v(xc2.qlb)=0

* Set a charge tolerance of 1 fC, not the default 10 fC: the pair's
* differential charge is attocoulombs, and with the default the step grew
* through the integration and moved the flip by 1.6 mV at slow, 1.2 V. The
* flip now agrees with 2 ns steps at reltol 1e-5 within 0.001 mV.
.options chgtol=1e-15

.control
* scale the ladder current to put t3 at the common mode
op
let irnew = 0.35u * v(cmref) / v(t3)
let cmv = v(cmref)
let qth = v(vccd) / 2
set irs = "$&irnew"
set cms = "$&cmv"
set qths = "$&qth"
destroy
alter ir dc = $irs

* search V_int - t3 to 0.2 mV: 7 halvings of +-12.8 mV
* If one end never decides its way, the flip lies beyond it (2.5 sigma out),
* and 7 more halvings search the next 25.6 mV on that side. Levels are set by
* alter: alterparam needs a reset, which reads the kit's models again (0.4 s).
* q is read 690 ns after the strobe, past the slowest decision near the flip
* (about 450 ns at slow, 1.2 V).
setplot const
let lo = -0.0128
let hi = 0.0128
let dlo = 0
let dhi = 0
let lok = 0
let hok = 0
let step = 0
while hi - lo > 0.00021
  let step = step + 1
  let mid = (lo + hi) / 2
  let lev = $cms + mid
  alter vlev dc = $&lev
  if step = 7
    tran 50n 1.4u 0 50n
  else
    tran 50n 1.0u 0 50n
  end
  meas tran qv find v(q) at=0.99u > /dev/null
  meas tran vi find v(vint) at=0.29u > /dev/null
  meas tran vt find v(t3) at=0.29u > /dev/null
  let dd = vi - vt
  set qs = "$&qv"
  set dds = "$&dd"

* print the kick of the seventh step: from 10 ns before the strobe to the
* decision (|op - om| = 0.1 V), and to the end of the strobe
  if step = 7
    meas tran tdec when v(split)=0.1 rise=1 > /dev/null
    meas tran vb find v(vint) at=$&tdec > /dev/null
    meas tran tb find v(t3) at=$&tdec > /dev/null
    meas tran vc find v(vint) at=1.29u > /dev/null
    meas tran tc find v(t3) at=1.29u > /dev/null
    let tdec_ns = 1e9 * (tdec - 0.3u)
    let kick_vint_pre_mv = 1000 * (vb - vi)
    let kick_tap_pre_mv = 1000 * (tb - vt)
    let kick_diff_pre_mv = kick_vint_pre_mv - kick_tap_pre_mv
    let kick_vint_post_mv = 1000 * (vc - vi)
    let kick_tap_post_mv = 1000 * (tc - vt)
    echo "tdec_ns = $&tdec_ns"
    echo "kick_vint_pre_mv = $&kick_vint_pre_mv"
    echo "kick_tap_pre_mv = $&kick_tap_pre_mv"
    echo "kick_diff_pre_mv = $&kick_diff_pre_mv"
    echo "kick_vint_post_mv = $&kick_vint_post_mv"
    echo "kick_tap_post_mv = $&kick_tap_post_mv"
  end
  destroy
  setplot const

  if $qs > $qths
    let lo = mid
    let dlo = $dds
    let lok = 1
  else
    let hi = mid
    let dhi = $dds
    let hok = 1
  end

  if (hi - lo < 0.00021) & (hok = 0) & (hi < 0.02)
    let hi = lo + 0.0256
  end
  if (hi - lo < 0.00021) & (lok = 0) & (lo > -0.02)
    let lo = hi - 0.0256
  end
end

* print the offset, V_int - t3 at the flip, only if both sides were seen
* It is read 10 ns before the strobe, so it already holds the kick taken
* before the decision: a margin must not add kick_diff_pre_mv to it again.
if (lok = 1) & (hok = 1)
  let offset_mv = 500 * (dlo + dhi)
  echo "offset_mv = $&offset_mv"
else
  echo "cmpoff: no flip within +-38 mV (lo $&lo, hi $&hi)"
end
quit
.endc
.end
