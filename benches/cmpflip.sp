vt_cmp cmpflip: systematic offset of one comparator from ideal inputs at 0.6 V
* Both inputs come from ideal sources, so no kick reaches them, and no mismatch
* is drawn: the flip point is the offset of the drawing's asymmetry alone.
.param cm=0.6
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vbb  vddb 0 {vdd}
Vinp inp 0 {cm}
Vinm inm 0 {cm}

* bias line: 1 uA copied 1:1 by a 4/4 nMOS pair into the chip's 2/4 pMOS diode
Iref  vddb nref 1u
XMNR  nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  pb nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB  pb pb vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_pb pb 0 40f

* strobe: one 1 us clock from 0.3 us, 3 ns edges through 2 kOhm
Vclk  clk_s  0 PULSE(0 {vdd} 0.3u 3n 3n 997n 10u)
Vclkb clkb_s 0 PULSE({vdd} 0 0.3u 3n 3n 997n 10u)
Rclk  clk_s  cmp_h  2k
Rclkb clkb_s cmp_hb 2k

Xdut vdda vccd 0 inp inm cmp_h cmp_hb pb 0 q vt_cmp
Cq   q 0 5f

* start the SR latch at q = 1, as power-down leaves it
.ic v(xdut.ql)={vdd} v(xdut.qlb)=0

* the pair's differential charge is attocoulombs (see cmpoff.sp)
.options chgtol=1e-15

.control
* search inp - inm over +-3.2 mV to 0.002 mV, q read 690 ns after the strobe
op
let cmv = v(inp)
let qth = v(vccd) / 2
set cms = "$&cmv"
set qths = "$&qth"
destroy
setplot const
let lo = -0.0032
let hi = 0.0032
let lok = 0
let hok = 0
while hi - lo > 0.000002
  let mid = (lo + hi) / 2
  let vp = $cms + mid / 2
  let vm = $cms - mid / 2
  alter vinp dc = $&vp
  alter vinm dc = $&vm
  tran 50n 1.0u 0 50n
  meas tran qv find v(q) at=0.99u > /dev/null
  set qs = "$&qv"
  destroy
  setplot const

* q = 1 means inp < inm: the flip lies above mid
  if $qs > $qths
    let lo = mid
    let lok = 1
  else
    let hi = mid
    let hok = 1
  end
end

* print the flip point only if both decisions were seen
if (lok = 1) & (hok = 1)
  let offset_mv = 500 * (lo + hi)
  echo "offset_mv = $&offset_mv"
else
  echo "cmpflip: no flip within +-3.2 mV (lo $&lo, hi $&hi)"
end
quit
.endc
.end
