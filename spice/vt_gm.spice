* vt_gm: the threshold-voltage auto-zeroed transconductor M1 and its replica M1r.
* M1 is diode-settled through az until it cuts off, so V_a = VDDA - |Vth| - d is
* stored across C_c with V_c tied to VDDA; sin then steps V_c from VDDA to V_F and
* V_a falls by k*dV, so M1's drain current depends on VDDA - V_F and not on Vth
* (Lin, Ker, Wang, "Readout circuit with threshold voltage compensation", sec. 3.1).
* M1r is N = 8 unit cells of M1, each its own instance so each draws its own
* mismatch, with C_c' = 8 C_c and every switch scaled by 8 (N = 8, not the
* plan's 4, so the ladder settles: see doc/design.md); it samples V_R from
* the reference share and drives the ladder (dV_r stands for C_t at 2.5 pF).
* ports (VDDA-level phases from vt_switches):
*   vdda vss       supplies
*   v_f v_r        share nodes of the electrode path and of the reference path
*   dis_h          1: V_a, V_ar to ground (start of frame)
*   az_hb          0: auto-zero, gate tied to drain
*   vct_hb         0: V_c, V_cr tied to VDDA (also in power-down, DR-5, DR-8)
*   sin_h sin_hb   1/0: V_c to V_F, V_cr to V_R (amplification)
*   amp_h          1: M1's drain onto C_int
*   rep_h          1: M1r's drain onto the ladder
*   pd_hb          0: power-down, V_a and V_ar tied to VDDA so both are off
*   out            M1's drain switch output, to vt_int
*   lad            M1r's drain switch output, to the ladder top
.param ccw=11.03
.subckt vt_gm vdda vss v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb out lad

*---- main path --------------------------------------------------------------
* M1: W/L = 0.6/20 gives 17-85 nA for k*dV = 0.32-0.58 V (C_t = 0-5 pF) above
* the auto-zero point (tt, 27 C), so V_int = I*T/C_int spans 0.2-1.0 V on 7 pF
* in T = 82 clocks. Long L keeps the gate area (12 um2) for Vth matching, keeps
* the channel-length modulation between V_int and the ladder top small, and
* keeps the current, and so d and the power, small.
XM1A dm va m1b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1B m1b va m1c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1C m1c va vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* C_c: 8.5 x 8.5 um MIM, about 0.15 pF; k = C_c/(C_c + C_gate + C_par) near 0.8
* with M1's 25 fF gate. Bottom plate (c1) on the driven V_c node.
XCC va vc sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
* dis: nMOS 0.42/2; empties 0.2 pF from 2.3 V in far less than the 4 clocks.
* L = 2, not 0.5: off, a 0.42/0.5 nMOS leaks 160 pA at ff, 85 C (V_DS 2.4 V),
* which pulled V_a down 0.9 mV/us during amplification; 0.42/2 leaks 5 pA.
XMD va dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* az: pMOS (an nMOS with a 3.3 V gate stops near 1.9 V, below V_a); minimum
* size for the least charge injection onto V_a at its opening.
XMA va az_hb dm vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* V_c tie to VDDA: pMOS, minimum; V_c only carries C_c's charge.
XMT vc vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sin: transmission gate, V_F lies at 2.2-3.0 V where the pMOS half conducts and
* the nMOS half adds charge cancellation; minimum sizes.
XMSP vc sin_hb v_f vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN vc sin_h v_f vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* amp: nMOS 0.42/2, V_int stays below 1.2 V. L = 2: at 0.5 its off-state leakage
* (about 160 pA at ff, 85 C, with M1's drain near 2.9 V during az) took part of
* the tiny current that ends the auto-zero, and did not scale with the replica's
* (V_a settled 39 mV below V_ar, taps 16% low at 85 C; 2 mV with L = 2).
XMO dm amp_h out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down tie: V_a to VDDA so M1 is off (DR-8); minimum pMOS.
XMP va pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---- replica path: N = 8 unit cells of everything above -----------------------
XM1R1A dr var r1b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R1B r1b var r1c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R1C r1c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R2A dr var r2b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R2B r2b var r2c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R2C r2c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R3A dr var r3b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R3B r3b var r3c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R3C r3c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R4A dr var r4b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R4B r4b var r4c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R4C r4c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R5A dr var r5b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R5B r5b var r5c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R5C r5c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R6A dr var r6b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R6B r6b var r6c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R6C r6c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R7A dr var r7b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R7B r7b var r7c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R7C r7c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R8A dr var r8b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R8B r8b var r8c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1R8C r8c var vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* C_c' = 8 C_c, eight units like C_c
XCCR1 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR2 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR3 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR4 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR5 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR6 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR7 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
XCCR8 var vcr sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
* switches: eight units of each main-path switch, so the injected charge and
* the junctions scale with the eight units of M1r
* dis
XMDR1 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR2 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR3 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR4 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR5 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR6 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR7 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR8 var dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* az
XMAR1 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR2 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR3 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR4 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR5 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR6 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR7 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAR8 var az_hb dr vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* V_cr tie to VDDA
XMTR1 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR2 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR3 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR4 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR5 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR6 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR7 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTR8 vcr vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sin, pMOS half
XMSPR1 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR2 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR3 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR4 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR5 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR6 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR7 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPR8 vcr sin_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sin, nMOS half
XMSNR1 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR2 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR3 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR4 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR5 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR6 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR7 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNR8 vcr sin_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rep
XMOR1 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR2 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR3 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR4 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR5 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR6 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR7 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOR8 dr rep_h lad vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* power-down tie
XMPR1 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR2 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR3 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR4 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR5 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR6 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR7 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPR8 var pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---- estimated wire loads until the block is drawn -------------------------------
cw_va va vss 4f
cw_vc vc vss 4f
cw_dm dm vss 4f
cw_var var vss 24f
cw_vcr vcr vss 24f
cw_dr dr vss 24f
.ends vt_gm
