* vt_cmp: latched comparator
* q = 1 when inp < inm. MOS junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) a finger.

.subckt vt_cmp vdda vccd vss inp inm clk clk_b bias pd_h q

* ---- input hold switches ----
* The switches open as the strobe starts, so the pair's gates float while it
* decides. Its channel and overlap charge then stays on gp/gm and never reaches
* V_int or the tap, which is what allows the large pair below. The gates rise
* together by 0.2-0.4 V during the strobe and lose about two thirds of the
* differential drive to the channel, which the latch sizes below allow for.
* L = 2 keeps the off leakage of the floating gates low at 85 C (at L = 0.5 the
* switches alone gave 0.5 mV of offset sigma).
XMHP  gp   clk_b inp  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMHM  gm   clk_b inm  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- tail ----
* twice the w=2 l=4 bias diode: 2 uA, only while strobing. At 1 uA the tail ran
* out of headroom at slow, 1.2 V and the extracted latch took 700 ns; 2 uA
* costs 1.5 -> 2.0 mV of offset sigma at 0.1 V (pair nearer moderate inversion)
XMT   tsrc bias  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
* strobe switch: small, drop negligible at 2 uA (w=2 read the same), little
* charge into clk_b
XMSC  tsw  clk_b tsrc vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* decision-cut switch (en_b from the NAND below), same size as the strobe switch
XMSD  tail en_b  tsw  vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ---- input pair ----
* 120 um2 a side, drawn as two fingers of 12/5 in ABBA: 12 mV*um / sqrt(120)
* gives 1.55 mV of pair sigma. W/L near 5 keeps the pair near weak inversion
* and its source low enough for 1.2 V inputs at 2.7 V, -40 C.
XMIP  xp   gp    tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=5 ad={0.29*24} as={0.29*24} pd={4*(12+0.29)} ps={4*(12+0.29)}
XMIM  xm   gm    tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=5 ad={0.29*24} as={0.29*24} pd={4*(12+0.29)} ps={4*(12+0.29)}

* ---- latch ----
* Cross-coupled pMOS from the pair's drains, 16 um2 each. With the gates
* floating the pair gains only about 8 to xp/xm before these devices conduct,
* so their mismatch counts: at 2/2 they gave 1.3 mV of offset sigma, at 4/4 0.5 mV.
XMLP  op   om    xp   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMLM  om   op    xm   vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad={0.29*4} as={0.29*4} pd={2*(4+0.29)} ps={2*(4+0.29)}
* Cross-coupled nMOS to vss at L = 2. At 1/0.5 their low threshold at ff, 85 C let
* them latch before the pMOS had the signal (1.6 mV of offset sigma at fast).
XMNP  op   om    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMNM  om   op    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ---- reset (clk_b = 1) ----
* minimum devices: each only discharges a few tens of fF, in a few ns
XMRXP xp   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMRXM xm   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMROP op   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMROM om   clk_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- decision cut: en_b = NAND(clk, nd) ----
* nd is precharged high while clk = 0 and pulled low in the strobe by (op and ql)
* or (om and qlb), that is only once the SR latch holds what op/om decided. It
* is dynamic because op/om stay at a partial level after the cut, where a static
* gate would draw crowbar current. The op/om devices sit at the bottom, source
* on vss, so that their load on op/om does not depend on the stored state (on
* top they gave 1-2 mV of offset against the last decision). They are long so
* that the common-mode rise of op/om before regeneration leaks little from nd.
XMAP  nd   clk   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN1 na2  op    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN2 nd   ql    na2  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN3 na3  om    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMAN4 nd   qlb   na3  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* en_b low (tail on) only while strobing and not yet stored; minimum sizes
XMEP1 en_b clk   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMEP2 en_b nd    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMEN1 en_b clk   en1  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMEN2 en1  nd    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- SR latch: ql = NOR(om, qlb), qlb = NOR(op, ql) ----
* nMOS w=1 against series pMOS 0.42/0.5 trips near 1.1 V at every corner, above
* the common-mode rise of op/om
XMSP1 s1   om    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMSP2 ql   qlb   s1   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMSN1 ql   om    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMSN2 ql   qlb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMRP1 r1   op    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMRP2 qlb  ql    r1   vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMRN1 qlb  op    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMRN2 qlb  ql    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
* Power-down sets q = 1 so that no latch waits metastable: at the operating
* point a symmetric latch sat at 1.1 V and drew about 12 uA from VDDA.
XMPD  qlb  pd_h  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* ---- output inverter on vccd: q = NOT(qlb) ----
* thick oxide takes the 0..vdda gate swing; pMOS w=1 gives a few-ns edge into a
* flop at 1.62 V, -40 C, and a gate at vdda keeps it off
XMOP  q    qlb   vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad={0.29*1} as={0.29*1} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMON  q    qlb   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

.ends vt_cmp
