* vt_ladder: replica-fed tap ladder
* Taps placed from block runs of V_int at the code boundaries C_t = 0.5, 1.5,
* 2.5 and 4 pF (tt, 27 C, 3.3 V, the bench's line, no pad): R_j = V_int(b_j) / I_r.
* Their common scale is then set so that the slow and fast trims sit more than
* two steps from the table's ends with vt_gm and vt_int extracted (trimmed);
* the typical corner takes trim 8 (T = 85) with the comparators' hold switches
* and pair on V_int. Taps at typical 0.42, 0.54, 0.65, 0.83 V with I_r = 0.53 uA.
.subckt vt_ladder t0 t1 t2 t3 vss
* poly 0.35 um wide, about 1.0 kOhm per um of length at tt; long segments keep the
* mismatch (2%/sqrt(w*l)) and the voltage coefficient small.
* t0 to ground: 0.80 MOhm (0.5 pF boundary)
XR0 t0 vss vss sky130_fd_pr__res_high_po w=0.35 l=788.2
* t1 - t0: 0.22 MOhm (1.5 pF boundary)
XR1 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=218.0
* t2 - t1: 0.23 MOhm (2.5 pF boundary)
XR2 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=222.6
* t3 - t2: 0.34 MOhm (4 pF boundary)
XR3 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=334.8
* tap decoupling: about C_int/4 of the same MIM on each tap, so a comparator's
* kickback moves tap and V_int alike (DR-12); 29.4 x 29.4 um, about 1.75 pF.
* Slowest ladder time constant (Elmore, top tap) about 1.75p * (0.80+1.02+1.24+1.58)M
* = 8.1 us; the taps are 0.11% short at the strobe at T = 48, fast (settle).
XC0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XC1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XC2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XC3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
cw_t0 t0 vss 10f
cw_t1 t1 vss 10f
cw_t2 t2 vss 10f
cw_t3 t3 vss 10f
.ends vt_ladder
