* vt_ladder: the replica-fed tap ladder. M1r's current I_r flows into the top tap t3 and
* through a res_high_po string to ground, so V_tap,j = I_r * R_j tracks the
* transconductor's mobility and VDDA. The taps are placed from block runs of
* V_int at the code boundaries C_t = 0.5, 1.5, 2.5, 4 pF (tt, 27 C, 3.3 V,
* the bench's 20 kOhm / 5 pF line and no pad), for T = 89.1 clocks:
* R_j = V_int(b_j) / I_r with I_r = 0.52 uA; taps 0.28, 0.43, 0.60, 0.88 V.
* The first placement was made while the taps still sagged after the end of
* amplification (sin open, V_cr floating). With sin held through the strobe
* the taps stand 0.12, 0.23, 0.50 and 1.19% higher there (t0..t3, typical), so
* each R_j is scaled down by as much, which keeps the strobe's taps and the
* trim picks where they were.
* T = 89.1 centres the process corners in the trim table: at 27 C, 3.3 V the
* fast corner needs 0.594 and the slow corner 1.523 times the typical T, and
* 89.1 * 0.594 / 54 = 133 / (89.1 * 1.523) = 0.98 (trimmed, first cut). The
* typical corner then takes trim 8 (T = 87, 2.4% short).
* ports: t0..t3 taps (t3 is the top, fed by vt_gm's replica drain switch), vss
.subckt vt_ladder t0 t1 t2 t3 vss
* poly 0.35 um wide, about 1.0 kOhm per um of length at tt; long segments keep the
* mismatch (2%/sqrt(w*l)) and the voltage coefficient small.
* R from t0 to ground: 0.54 MOhm, V(t0) = V_int at C_t = 0.5 pF
XR0 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=539.4
* t1 - t0: 0.28 MOhm (1.5 pF boundary)
XR1 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=279.7
* t2 - t1: 0.32 MOhm (2.5 pF boundary)
XR2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=323.6
* t3 - t2: 0.55 MOhm (4 pF boundary)
XR3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=546.9
* tap decoupling: about C_int/4 of the same MIM on each tap, so a comparator's
* kickback moves tap and V_int alike (DR-12); 29.4 x 29.4 um, about 1.75 pF.
* Slowest ladder time constant (Elmore, top tap) about 1.75p * (0.54+0.82+1.14+1.69)M
* = 7.3 us, below T_min/6 = 9 us at T = 54 clocks (DR-13).
XC0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XC3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
.ends vt_ladder
