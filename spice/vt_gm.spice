* vt_gm: auto-zeroed transconductor and replica
* Auto-zero as in Lin, Ker, Wang, "Readout circuit with threshold voltage
* compensation", sec. 3.1: V_a settles to VDDA - |Vth| - d on C_c, then V_c
* steps from VDDA to V_F. The replica is N = 8 unit cells of the main path,
* each its own instance so each draws its own mismatch.
.subckt vt_gm vdda vss v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb out lad

*---- main path --------------------------------------------------------------
* M1: three 0.42/20 in series (L = 60 um, past the kit's bins for one device).
* With k*dV = 0.6-0.9 V (C_t = 0-5 pF) it gives 40-110 nA (tt, 27 C), so V_int
* spans 0.41-1.1 V on 7 pF in T = 85 clocks. The long channel keeps the current,
* and so the power, where it was with half the step, and gives 25 um2 of gate
* for Vth matching.
XM1A dm va m1b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1B m1b va m1c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1C m1c va vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* C_c: 11.03 um MIM, about 0.25 pF, so k = C_c/(C_c + C_gate + C_par) stays
* near 0.8 with the stack's larger gate. Bottom plate (c1) on the driven V_c.
XCC va vc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* dis: nMOS 0.42/2; empties 0.3 pF from 2.4 V in far less than the 4 clocks.
* L = 2, not 0.5: off, a 0.42/0.5 nMOS leaks 160 pA at ff, 85 C (V_DS 2.4 V),
* which pulled V_a down 0.9 mV/us during amplification; 0.42/2 leaks 5 pA.
XMD va dis_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* az: pMOS (an nMOS with a 3.3 V gate stops near 1.9 V, below V_a); minimum
* size for the least charge injection onto V_a at its opening.
XMA va az_hb dm vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* V_c tie to VDDA: pMOS, minimum; V_c only carries C_c's charge.
XMT vc vct_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sin: transmission gate, V_F lies at 1.8-2.7 V where the pMOS half conducts and
* the nMOS half adds charge cancellation; minimum sizes.
XMSP vc sin_hb v_f vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN vc sin_h v_f vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* amp: nMOS 0.42/2, V_int stays below 1.8 V. L = 2: at 0.5 its off-state leakage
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
XCCR1 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR2 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR3 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR4 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR5 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR6 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR7 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCCR8 var vcr sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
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

.ends vt_gm
