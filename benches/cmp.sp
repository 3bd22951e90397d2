* vt_cmp bench: +-3 mV decisions at common modes 0.2, 0.7, 1.2 V; kickback; power
*
* One vt_cmp (xdut). inp carries V_int (7 pF), inm a ladder tap (1.75 pF), each
* through 1 kOhm from a PWL that steps between strobes. clk/clk_b: VDDA level,
* 3 ns edges through 2 kOhm, high 1 us every 4 us (10 strobes). bias: a
* diode-connected pfet_g5v0d10v5 w=2 l=4 on vdda carrying 1 uA, sunk by an nMOS
* mirror. Models, .temp, vdd and vccd come from signoff; nothing is included here.
*
* Figures:
*   cmp_errors  wrong decisions: q on the wrong side of vccd/2 anywhere from 0.95 us
*               after clk rise (hold strobes: from clk rise) to the next strobe
*   qdev_pct    worst excursion of q from its rail over those windows, % of vccd
*   tdec_ns     worst time from clk rise (vdda/2) to q within 10% of its new rail
*   tcore_ns    worst time from clk rise to |op - om| = 0.5 V (StrongARM decided), all strobes
*   kick_fc     worst |charge| into inm from clk rise to just before clk falls (it
*               leaves the DUT's gate into the node, raising it)
*   kickp_fc    the same into inp
*   kickr_fc    worst |net charge| into inm over a whole strobe with its reset
*   avg_uw      average power at one strobe per 200 us frame: energy of the 10
*               strobe periods (vdda + vccd pins, and the clk/clk_b drive, which a
*               VDDA driver supplies) / 10, plus idle power for the other 196 us;
*               one comparator (the channel has four)

* dv: the differential input |inp - inm| of every strobe; tr: clock edges
.param dv=3m tr=3n

* supplies: the DUT's own sources so that its power is measured alone
Vdda  vdda  0 {vdd}
Vccd  vccd  0 {vccd}
Vbb   vddb  0 {vdd}

* bias: 1 uA into a pMOS diode w=2 l=4 (as the chip's mirror), sunk by an nMOS mirror
Iref  vddb nref 1u
XMNR  nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB  bias nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB  bias bias vddb vddb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_bias bias 0 50f

* strobe: 1 us high every 4 us from 3 us, 3 ns edges, through 2 kOhm
Vclk  clk_s  0 PULSE(0 {vdd} 3.0u {tr} {tr} {1u-tr} 4.0u)
Vclkb clkb_s 0 PULSE({vdd} 0 3.0u {tr} {tr} {1u-tr} 4.0u)
Rclk  clk_s  clk   2k
Rclkb clkb_s clk_b 2k

* inputs: +-3 mV about common modes 0.2 / 0.7 / 1.2 V, stepped 2 us before each strobe
* strobe  cm    inp-inm  q expected
*   1    0.7   +3 mV   0
*   2    0.2   -3 mV   1
*   3    0.2   +3 mV   0
*   4    0.7   +3 mV   0
*   5    0.7   -3 mV   1
*   6    1.2   -3 mV   1
*   7    1.2   +3 mV   0
*   8    1.2   -3 mV   1
*   9    0.2   -3 mV   1
*  10    0.2   +3 mV   0
Vinp  inp_s 0 PWL(0 {0.7+dv/2}
+ 5.0u {0.7+dv/2} 5.005u {0.2-dv/2}
+ 9.0u {0.2-dv/2} 9.005u {0.2+dv/2}
+ 13.0u {0.2+dv/2} 13.005u {0.7+dv/2}
+ 17.0u {0.7+dv/2} 17.005u {0.7-dv/2}
+ 21.0u {0.7-dv/2} 21.005u {1.2-dv/2}
+ 25.0u {1.2-dv/2} 25.005u {1.2+dv/2}
+ 29.0u {1.2+dv/2} 29.005u {1.2-dv/2}
+ 33.0u {1.2-dv/2} 33.005u {0.2-dv/2}
+ 37.0u {0.2-dv/2} 37.005u {0.2+dv/2}
+ )
Vinm  inm_s 0 PWL(0 {0.7-dv/2}
+ 5.0u {0.7-dv/2} 5.005u {0.2+dv/2}
+ 9.0u {0.2+dv/2} 9.005u {0.2-dv/2}
+ 13.0u {0.2-dv/2} 13.005u {0.7-dv/2}
+ 17.0u {0.7-dv/2} 17.005u {0.7+dv/2}
+ 21.0u {0.7+dv/2} 21.005u {1.2+dv/2}
+ 25.0u {1.2+dv/2} 25.005u {1.2-dv/2}
+ 29.0u {1.2-dv/2} 29.005u {1.2+dv/2}
+ 33.0u {1.2+dv/2} 33.005u {0.2+dv/2}
+ 37.0u {0.2+dv/2} 37.005u {0.2-dv/2}
+ )
Rinp  inp_s inp 1k
Rinm  inm_s inm 1k
Cint  inp 0 7p
Ctap  inm 0 1.75p
* 0 V sources in the DUT's input leads measure the kicked charge
Vkp   inp inp_d 0
Vkm   inm inm_d 0

xdut vdda vccd 0 inp_d inm_d clk clk_b bias 0 q vt_cmp
* q load: a flop input and its wire
Cq    q 0 10f

* start the SR latch in a defined state (q = 1); the first strobe must clear it
.ic v(xdut.ql)={vdd} v(xdut.qlb)=0

* power drawn by the DUT: vdda and vccd pins and the clk/clk_b drive
Bpw   pw  0 V = -{vdd}*i(Vdda) - {vccd}*i(Vccd) - v(clk_s)*i(Vclk) - v(clkb_s)*i(Vclkb)
Bdec  dec 0 V = abs(v(xdut.op) - v(xdut.om))

* gear and reltol=1e-4: with the defaults (trapezoidal, tmax 2 ns) ngspice stopped
* with 'timestep too small' at a strobe edge; 1 ns steps resolve the 3 ns clock edges
.options method=gear reltol=1e-4
.tran 1n 43.0u 0 1n
.save v(q) v(clk) v(inp) v(inm) v(pw) v(dec) i(Vkp) i(Vkm) v(xdut.op) v(xdut.om) v(xdut.ql) v(xdut.tail) v(xdut.xp) v(xdut.xm) v(xdut.en_b) v(xdut.nd)

* strobe 1: cm 0.7 V, +3 mV, q -> 0 (toggle)
.meas tran tc1 trig v(clk) val={vdd/2} rise=1 targ v(dec) val=0.5 rise=1
.meas tran tq1 trig v(clk) val={vdd/2} rise=1 targ v(q) val={0.1*vccd} cross=1 td=3.0u
.meas tran qx1 max v(q) from=3.95u to=6.99u
.meas tran e1 param='qx1 > 0.5*vccd'
.meas tran km1 integ i(Vkm) from=2.99u to=3.99u
.meas tran kp1 integ i(Vkp) from=2.99u to=3.99u
.meas tran kr1 integ i(Vkm) from=2.99u to=5.90u
* strobe 2: cm 0.2 V, -3 mV, q -> 1 (toggle)
.meas tran tc2 trig v(clk) val={vdd/2} rise=2 targ v(dec) val=0.5 rise=2
.meas tran tq2 trig v(clk) val={vdd/2} rise=2 targ v(q) val={0.9*vccd} cross=1 td=7.0u
.meas tran qx2 min v(q) from=7.95u to=10.99u
.meas tran e2 param='qx2 < 0.5*vccd'
.meas tran km2 integ i(Vkm) from=6.99u to=7.99u
.meas tran kp2 integ i(Vkp) from=6.99u to=7.99u
.meas tran kr2 integ i(Vkm) from=6.99u to=9.90u
* strobe 3: cm 0.2 V, +3 mV, q -> 0 (toggle)
.meas tran tc3 trig v(clk) val={vdd/2} rise=3 targ v(dec) val=0.5 rise=3
.meas tran tq3 trig v(clk) val={vdd/2} rise=3 targ v(q) val={0.1*vccd} cross=1 td=11.0u
.meas tran qx3 max v(q) from=11.95u to=14.99u
.meas tran e3 param='qx3 > 0.5*vccd'
.meas tran km3 integ i(Vkm) from=10.99u to=11.99u
.meas tran kp3 integ i(Vkp) from=10.99u to=11.99u
.meas tran kr3 integ i(Vkm) from=10.99u to=13.90u
* strobe 4: cm 0.7 V, +3 mV, q -> 0 (hold)
.meas tran tc4 trig v(clk) val={vdd/2} rise=4 targ v(dec) val=0.5 rise=4
.meas tran qx4 max v(q) from=15.00u to=18.99u
.meas tran e4 param='qx4 > 0.5*vccd'
.meas tran km4 integ i(Vkm) from=14.99u to=15.99u
.meas tran kp4 integ i(Vkp) from=14.99u to=15.99u
.meas tran kr4 integ i(Vkm) from=14.99u to=17.90u
* strobe 5: cm 0.7 V, -3 mV, q -> 1 (toggle)
.meas tran tc5 trig v(clk) val={vdd/2} rise=5 targ v(dec) val=0.5 rise=5
.meas tran tq5 trig v(clk) val={vdd/2} rise=5 targ v(q) val={0.9*vccd} cross=1 td=19.0u
.meas tran qx5 min v(q) from=19.95u to=22.99u
.meas tran e5 param='qx5 < 0.5*vccd'
.meas tran km5 integ i(Vkm) from=18.99u to=19.99u
.meas tran kp5 integ i(Vkp) from=18.99u to=19.99u
.meas tran kr5 integ i(Vkm) from=18.99u to=21.90u
* strobe 6: cm 1.2 V, -3 mV, q -> 1 (hold)
.meas tran tc6 trig v(clk) val={vdd/2} rise=6 targ v(dec) val=0.5 rise=6
.meas tran qx6 min v(q) from=23.00u to=26.99u
.meas tran e6 param='qx6 < 0.5*vccd'
.meas tran km6 integ i(Vkm) from=22.99u to=23.99u
.meas tran kp6 integ i(Vkp) from=22.99u to=23.99u
.meas tran kr6 integ i(Vkm) from=22.99u to=25.90u
* strobe 7: cm 1.2 V, +3 mV, q -> 0 (toggle)
.meas tran tc7 trig v(clk) val={vdd/2} rise=7 targ v(dec) val=0.5 rise=7
.meas tran tq7 trig v(clk) val={vdd/2} rise=7 targ v(q) val={0.1*vccd} cross=1 td=27.0u
.meas tran qx7 max v(q) from=27.95u to=30.99u
.meas tran e7 param='qx7 > 0.5*vccd'
.meas tran km7 integ i(Vkm) from=26.99u to=27.99u
.meas tran kp7 integ i(Vkp) from=26.99u to=27.99u
.meas tran kr7 integ i(Vkm) from=26.99u to=29.90u
* strobe 8: cm 1.2 V, -3 mV, q -> 1 (toggle)
.meas tran tc8 trig v(clk) val={vdd/2} rise=8 targ v(dec) val=0.5 rise=8
.meas tran tq8 trig v(clk) val={vdd/2} rise=8 targ v(q) val={0.9*vccd} cross=1 td=31.0u
.meas tran qx8 min v(q) from=31.95u to=34.99u
.meas tran e8 param='qx8 < 0.5*vccd'
.meas tran km8 integ i(Vkm) from=30.99u to=31.99u
.meas tran kp8 integ i(Vkp) from=30.99u to=31.99u
.meas tran kr8 integ i(Vkm) from=30.99u to=33.90u
* strobe 9: cm 0.2 V, -3 mV, q -> 1 (hold)
.meas tran tc9 trig v(clk) val={vdd/2} rise=9 targ v(dec) val=0.5 rise=9
.meas tran qx9 min v(q) from=35.00u to=38.99u
.meas tran e9 param='qx9 < 0.5*vccd'
.meas tran km9 integ i(Vkm) from=34.99u to=35.99u
.meas tran kp9 integ i(Vkp) from=34.99u to=35.99u
.meas tran kr9 integ i(Vkm) from=34.99u to=37.90u
* strobe 10: cm 0.2 V, +3 mV, q -> 0 (toggle)
.meas tran tc10 trig v(clk) val={vdd/2} rise=10 targ v(dec) val=0.5 rise=10
.meas tran tq10 trig v(clk) val={vdd/2} rise=10 targ v(q) val={0.1*vccd} cross=1 td=39.0u
.meas tran qx10 max v(q) from=39.95u to=42.99u
.meas tran e10 param='qx10 > 0.5*vccd'
.meas tran km10 integ i(Vkm) from=38.99u to=39.99u
.meas tran kp10 integ i(Vkp) from=38.99u to=39.99u
.meas tran kr10 integ i(Vkm) from=38.99u to=41.90u

.meas tran cmp_errors param='e1+e2+e3+e4+e5+e6+e7+e8+e9+e10'
.meas tran qdev_pct param='100/vccd*max(max(max(max(max(max(max(max(max(qx1,(vccd-qx2)),qx3),qx4),(vccd-qx5)),(vccd-qx6)),qx7),(vccd-qx8)),(vccd-qx9)),qx10)'
.meas tran tdec_ns param='1e9*max(max(max(max(max(max(tq1,tq2),tq3),tq5),tq7),tq8),tq10)'
.meas tran tcore_ns param='1e9*max(max(max(max(max(max(max(max(max(tc1,tc2),tc3),tc4),tc5),tc6),tc7),tc8),tc9),tc10)'
.meas tran kick_fc param='1e15*max(max(max(max(max(max(max(max(max(abs(km1),abs(km2)),abs(km3)),abs(km4)),abs(km5)),abs(km6)),abs(km7)),abs(km8)),abs(km9)),abs(km10))'
.meas tran kickp_fc param='1e15*max(max(max(max(max(max(max(max(max(abs(kp1),abs(kp2)),abs(kp3)),abs(kp4)),abs(kp5)),abs(kp6)),abs(kp7)),abs(kp8)),abs(kp9)),abs(kp10))'
.meas tran kickr_fc param='1e15*max(max(max(max(max(max(max(max(max(abs(kr1),abs(kr2)),abs(kr3)),abs(kr4)),abs(kr5)),abs(kr6)),abs(kr7)),abs(kr8)),abs(kr9)),abs(kr10))'
.meas tran en10 integ v(pw) from=2.0u to=42.0u
.meas tran pidle avg v(pw) from=38.0u to=38.9u
.meas tran avg_uw param='1e6*(en10/10 + pidle*196e-6)/200e-6'
.meas tran e_strobe_pj param='1e12*en10/10'
.meas tran pidle_nw param='1e9*pidle'

.end
