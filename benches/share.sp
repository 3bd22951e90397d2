* share: precharge, reset and share of vt_switches on the bench electrode
* pd 1 until 1 us; rst and pre from 1 to 11 us (C_s, C_sr to VDDA; electrode
* and C_ref to ground); both open at 11 us; shr closes one clock later, at
* 12 us, and stays closed. The other phases stay at 0.
* Electrode: 20 kOhm / 5 pF in ten sections, C_t = 2 pF at its far end, and
* 1 pF of pad at the pin: C_x = 8 pF.
* Prints
*   vf_v       V_F three clocks after shr closes (where the frame samples it)
*   dv_v       VDDA - V_F there
*   vf_end_v   V_F 7 us after shr closes (settled)
*   vr_v       V_R three clocks after shr closes; dvr_v = VDDA - V_R
*   dv_nom_v   VDDA * C_x / (C_s + C_x) with the nominal C_s of the
*              block's .params and C_x = 8 pF (wire loads, junctions and
*              switch charge not included), for comparison with dv_v
.include ../spice/vt_switches.spice
.include $ROOT/benches/world.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

c_pin sense 0 1p
Xline sense far vt_line
c_t far 0 2p

* phases at VCCD level through 2 kOhm, 3 ns edges
vs_pd s_pd 0 pwl 0 {vccd} 1u {vccd} 1.003u 0
r_pd s_pd pd 2k
vs_rst s_rst 0 pwl 0 0 1u 0 1.003u {vccd} 11u {vccd} 11.003u 0
r_rst s_rst rst 2k
vs_pre s_pre 0 pwl 0 0 1u 0 1.003u {vccd} 11u {vccd} 11.003u 0
r_pre s_pre pre 2k
vs_shr s_shr 0 pwl 0 0 12u 0 12.003u {vccd}
r_shr s_shr shr 2k
r_dis dis 0 2k
r_vct vct 0 2k
r_az az 0 2k
r_rsti rsti 0 2k
r_amp amp 0 2k
r_rep rep 0 2k
r_sin sin 0 2k
r_cmp cmp 0 2k

x1 vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb rsti_h rsti_hb
+ cmp_h cmp_hb pd_h pd_hb vt_switches

cw_dis_h dis_h 0 40f
cw_dis_hb dis_hb 0 40f
cw_vct_h vct_h 0 40f
cw_vct_hb vct_hb 0 40f
cw_az_h az_h 0 40f
cw_az_hb az_hb 0 40f
cw_sin_h sin_h 0 40f
cw_sin_hb sin_hb 0 40f
cw_amp_h amp_h 0 40f
cw_amp_hb amp_hb 0 40f
cw_rep_h rep_h 0 40f
cw_rep_hb rep_hb 0 40f
cw_rsti_h rsti_h 0 40f
cw_rsti_hb rsti_hb 0 40f
cw_cmp_h cmp_h 0 40f
cw_cmp_hb cmp_hb 0 40f
cw_pd_h pd_h 0 40f
cw_pd_hb pd_hb 0 40f

.tran 10n 19u 0 20n

.meas tran vf_pre find v(v_f) at=10.9u
.meas tran vf_v find v(v_f) at=15u
.meas tran dv_v param='vdd - vf_v'
.meas tran vf_end_v find v(v_f) at=19u
.meas tran vr_v find v(v_r) at=15u
.meas tran dvr_v param='vdd - vr_v'
.meas tran dv_nom_v param='vdd * 8e-12 / (4 * 2e-15 * (cs_w + 0.15) * (cs_w + 0.15) + 8e-12)'
.end
