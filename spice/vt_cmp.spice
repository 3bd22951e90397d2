* vt_cmp: latched comparator, one of four (integrator against one ladder tap)
*
* q = 1 when inp < inm (V_int below the tap). Decision on the rising edge of clk,
* held in a VDDA SR latch until the next strobe, shifted down to VCCD by a
* thick-oxide inverter powered from vccd.
*
* Core: StrongARM with a pMOS input pair (inputs 0.2-1.2 V sit near ground).
*   clk = 0 (clk_b = 1): nMOS resets hold xp, xm, op, om at vss; tail switch open.
*   clk = 1: the tail current (half the 1 uA bias mirror) charges xp/xm through the
*   pair; the side with the lower gate charges faster, its latch pMOS opens first
*   and the cross-coupled pMOS/nMOS regenerate: op high means inp < inm.
* Decision cut: once the SR latch holds what op/om decided, en_b opens a second
*   tail switch. Without it the tail current source would pull the tail node to
*   vdda after the decision (no current flows any more), driving the input pair
*   into strong inversion: that channel charge (12 fC a strobe with a late cut,
*   against 3-4 fC now) would land on V_int while the other three comparators
*   are still deciding.
* SR latch (NOR, VDDA): S = op, R = om; both are low in reset, so q holds from one
*   strobe to the next and does not move when clk falls.
* No static current outside the strobe (tail switches open, all gates at a rail).
*
* Ports:
*   vdda  2.7-3.6 V analog supply      vccd  1.62-1.98 V logic supply   vss ground
*   inp   integrator (0.2-1.2 V)       inm   ladder tap (0.2-1.2 V)
*   clk, clk_b  VDDA-level strobe and complement (1 = evaluate)
*   bias  gate of the VDDA pMOS bias mirror (diode w=2 l=4 at 1 uA); pulled to vdda in pd
*   pd_h  VDDA-level power-down: sets the SR latch to q = 1, so no latch waits
*         metastable (at the operating point a symmetric latch sat at 1.1 V and
*         drew about 12 uA from VDDA)
*   q     VCCD-level decision, 1 when inp < inm
*
* MOS junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) (um, um2).

.subckt vt_cmp vdda vccd vss inp inm clk clk_b bias pd_h q

* ---- tail ----
* half the w=2 l=4 diode at equal L: 0.5 uA, only while strobing. Low current keeps
* the pair near weak inversion, so the channel charge that each strobe pulls onto
* the inputs stays at 3-4 fC; the decision still takes under 100 ns
XMT   tsrc bias  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* strobe switch: small, drop negligible at 0.5 uA, little charge into clk_b
XMSC  tsw  clk_b tsrc vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* decision-cut switch (en_b from the NAND below), same size as the strobe switch
XMSD  tail en_b  tsw  vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ---- input pair ----
* 12 um2 a side: 12 mV*um / sqrt(12) = 3.5 mV per device, 4.9 mV pair sigma;
* W kept at 4 um (overlap charge into the inputs scales with W)
XMIP  xp   inp   tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMIM  xm   inm   tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- latch ----
* cross-coupled pMOS from the pair's drains: minimum L for regeneration speed
XMLP  op   om    xp   vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMLM  om   op    xm   vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* cross-coupled nMOS to vss: w=1 so they clamp the common-mode rise of op/om early
XMNP  op   om    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMNM  om   op    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ---- reset (clk_b = 1) ----
* minimum devices: each only discharges about 10 fF, in a few ns
XMRXP xp   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMRXM xm   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMROP op   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMROM om   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- decision cut: en_b = NAND(clk, nd) ----
* nd: dynamic node, precharged high while clk = 0, pulled low in the strobe by
* (op and ql) or (om and qlb), i.e. only once the SR latch holds what op/om
* decided, so the tail is never cut before the decision is stored. Dynamic (no
* pull-up network) because op/om stay at a partial level (about the tail node)
* after the cut: a static gate would carry crowbar current for the rest of the
* strobe. The op/om devices sit at the bottom (source on vss) so that their gate
* load on op/om does not depend on the stored state (on top, it gave a 1-2 mV
* offset against the last decision); they are long (l=2, a tenth of the latch
* nMOS W/L) so that the common-mode rise of op/om before regeneration (held near
* Vtn by the nMOS pair) leaks little from nd.
XMAP  nd   clk   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN1 na2  op    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN2 nd   ql    na2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN3 na3  om    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN4 nd   qlb   na3  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* en_b = NAND(clk, nd): low (tail on) only while strobing and not yet stored; minimum sizes
XMEP1 en_b clk   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMEP2 en_b nd    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMEN1 en_b clk   en1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMEN2 en1  nd    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- SR latch, NOR pair on VDDA: ql = NOR(om, qlb), qlb = NOR(op, ql) ----
* nMOS w=1 against series pMOS 0.42/0.5: trips at 1.1 V (tt, ss, ff), above the common-mode rise
* of op/om; the winning output keeps rising until the latch has flipped (see nd)
XMSP1 s1   om    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMSP2 ql   qlb   s1   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMSN1 ql   om    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMSN2 ql   qlb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMRP1 r1   op    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMRP2 qlb  ql    r1   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMRN1 qlb  op    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMRN2 qlb  ql    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* power-down set: a third pull-down of qlb (ql then goes high); minimum size, it
* only has to beat a floating or metastable latch
XMPD  qlb  pd_h  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- output stage on VCCD: q = NOT(qlb) = ql ----
* thick-oxide inverter on vccd takes the 0..vdda gate swing; pMOS w=1 gives a
* few-ns edge into a flop input at 1.62 V, -40 C; gate at vdda keeps it off
XMOP  q    qlb   vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMON  q    qlb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- undrawn wiring ----
cw_tail tail vss 2f
cw_xp   xp   vss 2f
cw_xm   xm   vss 2f
cw_op   op   vss 3f
cw_om   om   vss 3f
cw_ql   ql   vss 2f
cw_qlb  qlb  vss 2f
cw_q    q    vss 5f
cw_nd   nd   vss 2f
.ends vt_cmp
