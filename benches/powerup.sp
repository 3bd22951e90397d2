* powerup: VDDA ramps with VCCD absent (DR-8)
* VDDA rises from 0 to {vdd} in 100 us and holds 100 us; VCCD and every phase
* input stay at 0 (inputs through 2 kOhm). The pd shifter must settle in
* power-down (pd_h at VDDA) so the electrode is grounded and every switch is
* safe, and no path may conduct.
* Prints
*   idda_ua       mean VDDA current over the last 50 us
*   idda_ramp_ua  mean VDDA current over the ramp (node charging included)
*   pd_h_v        pd_h at the end (near VDDA)
*   pd_hb_v       pd_hb at the end (near 0)
*   sense_v       electrode pin at the end (near 0)
*   v_f_v         C_s top plate at the end (pre open: stays low)
.include ../spice/vt_switches.spice
.include $ROOT/benches/world.spice

vdda vdda 0 pwl 0 0 100u {vdd} 200u {vdd}
vccd vccd 0 0

* electrode: 20 kOhm / 5 pF in ten sections, C_t = 2 pF at the far end
Xline sense far vt_line
c_t far 0 2p

* every VCCD-level input held at 0 through 2 kOhm
r_pd pd 0 2k
r_dis dis 0 2k
r_rst rst 0 2k
r_pre pre 0 2k
r_vct vct 0 2k
r_az az 0 2k
r_shr shr 0 2k
r_rsti rsti 0 2k
r_amp amp 0 2k
r_rep rep 0 2k
r_sin sin 0 2k
r_cmp cmp 0 2k

x1 vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb rsti_h rsti_hb
+ cmp_h cmp_hb pd_h pd_hb vt_switches

* next-stage switch-gate loads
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

.tran 100n 200u 0 200n

.meas tran i_end avg i(vdda) from=150u to=200u
.meas tran idda_ua param='-1e6*i_end'
.meas tran i_ramp avg i(vdda) from=0 to=100u
.meas tran idda_ramp_ua param='-1e6*i_ramp'
.meas tran pd_h_v find v(pd_h) at=200u
.meas tran pd_hb_v find v(pd_hb) at=200u
.meas tran sense_v find v(sense) at=200u
.meas tran v_f_v find v(v_f) at=200u
.end
