* vt_switches: level shifters VCCD -> VDDA for the eleven phase lines and pd,
* power-down gating in the VDDA domain, local VDDA complements, and the
* precharge, reset and share switches with C_s, C_sr and C_ref.
*
* Share:   pre puts C_s (v_f) and C_sr (v_rs) at VDDA while rst grounds the
*          electrode (sense) and C_ref (v_r); both open, then shr joins
*          v_f to sense and v_rs to v_r:
*            V_F = VDDA * C_s  / (C_s  + C_x + C_e)     C_x: line + C_t + pin
*            V_R = VDDA * C_sr / (C_sr + C_ref + C_e')
* Gating (pd_n = not pd), all in the VDDA domain, so a floating VCCD side
* cannot close a switch:
*   rst_h = rst | pd, rsti_h = rsti | pd, vct_h = vct | pd  (grounds and ties held)
*   X_h   = X & pd_n for dis pre az shr amp rep sin cmp     (all open)
* Power-down default without VCCD (DR-8): the pd shifter has an nMOS keeper
* that tilts its latch towards pd_h = 1 as VDDA ramps, and a leaker that pulls
* its true node up only while VCCD is absent (a few nA at most while VCCD is
* present, see the device comments).
* Shifter sizing (DR-9): at ss, -40 C, VCCD 1.62 V, VDDA 3.6 V a 2/0.5 nMOS
* sinks about 140 uA against 20 uA from a 0.42/2 cross-coupled pMOS, a 7:1
* ratio in saturation. In the lshift bench at that crossing the shifters still
* flip within 6 ns with the pull-downs cut to 1/0.5 and even to 0.42/0.5, so
* the margin is above 4x (DR-9 asks 2x).
* VCCD-side complements: thick-oxide inverters on vccd. The shifter itself,
* vt_sw_ls, is a block of its own (spice/vt_sw_ls.spice), shared with vt_timer.
*
* ports
*   vdda vccd vss        supplies (one ground)
*   sense                electrode pin
*   v_f                  C_s top plate, sampled by vt_gm (sin)
*   v_r                  C_ref top plate, sampled by vt_gm's replica
*   pd                   VCCD-level, 1 = power-down
*   dis rst pre vct az shr rsti amp rep sin cmp   VCCD-level phases
*   X_h X_hb             VDDA-level true / complement of dis vct az sin amp
*                        rep rsti cmp (gated as above)
*   pd_h pd_hb           VDDA-level power-down pair
* rst, pre and shr are used inside this block only.

* capacitor sizes: C = 2 fF/um2 * (w + 0.15)(l + 0.15) in the kit's model
* C_s: four 4.5 pF units, 18 pF, so dV (0.8-1.1 V at 3.3 V) stands well above
* M1's auto-zero offset d and the ratio to the taps barely moves with VDDA.
* C_sr: two 13.6 pF units; C_ref: two 6.4 pF units. C_ref/(C_sr + C_ref) = 0.32
* puts dV_r near the 2.5 pF boundary's dV; the 40 pF sum keeps the eight
* replica units' load on V_R near 1% of it.
.param cs_w = 47.28
.param csr_w = 82.31
.param cref_w = 56.42


*------------------------------------------------------------------------------
* The pd shifter: the same shifter plus a keeper and a VCCD-absent leaker.
.subckt vt_sw_lspd vdda vccd vss in o ob
* inverter, pull-downs and cross-coupled pMOS: the same sizes and reasons as vt_sw_ls
XMIN inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1 ob in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 o inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 ob o vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 o ob vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper: pulls ob down once o rises, so the latch resolves to o = 1 (pd) when
* VDDA ramps with both inputs off; L = 4 keeps it to a few uA so MN2 and MP1
* still flip the latch to o = 0 with room
XMK ob o vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leaker: diode-connected pMOS and a pMOS gated by vccd, both 0.42/20. With
* VCCD present the switch sees VSG = VDDA - VSG(diode) - VCCD, near threshold:
* 4 nA into a grounded o at ff, 85 C, 3.6/1.62 V, 0.02 nA at ss, -40 C.
* With VCCD at 0 it sources 110-180 nA, so o goes to VDDA from either state.
XMLD nlk nlk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLS o vccd nlk vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_inb inb vss 2f
Cw_o o vss 3f
Cw_ob ob vss 3f
.ends vt_sw_lspd

*------------------------------------------------------------------------------
* Gate: y = NOR(a, pdh), yb = not y; all on VDDA.
*   a = shifter ob  ->  y = X & pd_n (X_h),  yb = X_hb
*   a = shifter o   ->  y = not (X | pd) (X_hb),  yb = X_h
.subckt vt_sw_gate vdda vss a pdh y yb
* NOR: series pMOS 1/0.5 each; about 50 uA together at 2.7 V, ss (hand
* estimate): a 50 fF load in ~3 ns
XMPA n1 pdh vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y a n1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR nMOS: minimum, each alone outruns the pMOS stack
XMNA y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter: 0.84/0.42 drives the 20-50 fF switch-gate load in a few ns
XMIP yb y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_y y vss 3f
.ends vt_sw_gate

*------------------------------------------------------------------------------
.subckt vt_switches vdda vccd vss sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb rsti_h rsti_hb
+ cmp_h cmp_hb pd_h pd_hb

*---- power-down: shifter with start-up default, then two VDDA inverters -----
XLPD vdda vccd vss pd pd_s pd_sn vt_sw_lspd
* pd_hb: 1.68/0.84 drives the pd_hb port load
XMPB1 pd_hb pd_s vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB1 pd_hb pd_s vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pd_h: 1.68/0.84 drives ten gates' pdh inputs (about 40 fF) plus the port load
XMPB2 pd_h pd_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB2 pd_h pd_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_pdh pd_h vss 20f

*---- phases opened in power-down: X_h = X & pd_n ---------------------------
XLDIS vdda vccd vss dis dis_s dis_sn vt_sw_ls
XGDIS vdda vss dis_sn pd_h dis_h dis_hb vt_sw_gate
XLPRE vdda vccd vss pre pre_s pre_sn vt_sw_ls
XGPRE vdda vss pre_sn pd_h pre_h pre_hb vt_sw_gate
XLAZ vdda vccd vss az az_s az_sn vt_sw_ls
XGAZ vdda vss az_sn pd_h az_h az_hb vt_sw_gate
XLSHR vdda vccd vss shr shr_s shr_sn vt_sw_ls
XGSHR vdda vss shr_sn pd_h shr_h shr_hb vt_sw_gate
XLAMP vdda vccd vss amp amp_s amp_sn vt_sw_ls
XGAMP vdda vss amp_sn pd_h amp_h amp_hb vt_sw_gate
XLREP vdda vccd vss rep rep_s rep_sn vt_sw_ls
XGREP vdda vss rep_sn pd_h rep_h rep_hb vt_sw_gate
XLSIN vdda vccd vss sin sin_s sin_sn vt_sw_ls
XGSIN vdda vss sin_sn pd_h sin_h sin_hb vt_sw_gate
XLCMP vdda vccd vss cmp cmp_s cmp_sn vt_sw_ls
XGCMP vdda vss cmp_sn pd_h cmp_h cmp_hb vt_sw_gate

*---- phases held in power-down: X_h = X | pd (gate output is X_hb) ----------
XLRST vdda vccd vss rst rst_s rst_sn vt_sw_ls
XGRST vdda vss rst_s pd_h rst_hb rst_h vt_sw_gate
XLRSTI vdda vccd vss rsti rsti_s rsti_sn vt_sw_ls
XGRSTI vdda vss rsti_s pd_h rsti_hb rsti_h vt_sw_gate
XLVCT vdda vccd vss vct vct_s vct_sn vt_sw_ls
XGVCT vdda vss vct_s pd_h vct_hb vct_h vt_sw_gate

*---- reset: electrode and C_ref to ground -----------------------------------
* electrode: 1/0.5 nMOS, about 2-4 kOhm at 2.7 V (hand estimate), small beside
* the 20 kOhm line
XMRE sense rst_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_ref: minimum nMOS (about 8 kOhm, 0.1 us on 12.8 pF); least charge on opening
XMRR v_r rst_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- precharge: C_s and C_sr to VDDA ----------------------------------------
* C_s: 1/0.5 pMOS, about 10 kOhm: 0.2 us on 18 pF against >= 46 us of pre
XMPF v_f pre_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_sr: minimum pMOS, about 25 kOhm: 0.7 us on 27.2 pF
XMPR v_rs pre_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- share: transmission gates, pass 0..VDDA --------------------------------
* v_f to sense: the pMOS carries the 2.2-3.0 V end (2/0.5, under 8 kOhm at
* VSG = 2.2 V), the nMOS the low start of the electrode (1/0.5)
XMSFP v_f shr_hb sense vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSFN v_f shr_h sense vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* v_rs to v_r: 40 pF and no line; minimum devices settle in about 0.2 us
XMSRP v_rs shr_hb v_r vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSRN v_rs shr_h v_r vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- capacitors (c1, bottom plate, on vss) ----------------------------------
XCS1 v_f vss sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w}
XCS2 v_f vss sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w}
XCS3 v_f vss sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w}
XCS4 v_f vss sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w}
XCSR1 v_rs vss sky130_fd_pr__cap_mim_m3_1 w={csr_w} l={csr_w}
XCSR2 v_rs vss sky130_fd_pr__cap_mim_m3_1 w={csr_w} l={csr_w}
XCREF1 v_r vss sky130_fd_pr__cap_mim_m3_1 w={cref_w} l={cref_w}
XCREF2 v_r vss sky130_fd_pr__cap_mim_m3_1 w={cref_w} l={cref_w}

*---- estimated wire loads ---------------------------------------------------
* sense: pad to the switches; v_f: across the C_s array to vt_gm; v_r, v_rs:
* across the reference pair to vt_gm's replica; internal switch-gate lines
Cw_sense sense vss 30f
Cw_vf v_f vss 50f
Cw_vr v_r vss 20f
Cw_vrs v_rs vss 20f
Cw_rst rst_h vss 10f
Cw_pre pre_hb vss 10f
Cw_shr shr_h vss 10f
Cw_shrb shr_hb vss 10f
.ends vt_switches
