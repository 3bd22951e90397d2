* lshift: every VCCD -> VDDA shifter of vt_switches flipping both ways
* Inputs at VCCD level through 2 kOhm with 3 ns edges. pd falls at 1 us and
* rises at 7 us. dis rst vct az rsti amp rep sin cmp pulse at 2, 3, 4 us
* (0.5 us wide), then stay high from 5 to 8.5 us; pre pulses with them but
* then stays low, and shr pulses in the gaps (2.6, 3.6, 4.6 us, 0.3 us wide),
* so precharge, reset and share never overlap. Delays are taken on the
* edges at 3.0 us (rise) and 3.5 us (fall), shr at 3.6 / 3.9 us, pd at
* 1.0 / 7.0 us, from the input pin at VCCD/2 to the output at VDDA/2.
* Prints
*   lshift_fail     outputs not within 10% of their rail 50 ns after the edge
*   tpd_ns          worst delay over all 48 output edges
*   gate_fail       outputs at the wrong level in power-down (inputs high at
*                   8.4 us, low at 0.9 us): X_h must be 0 for dis pre az shr
*                   amp rep sin cmp and VDDA for rst rsti vct, X_hb the reverse
*   idda_static_na  largest mean VDDA current of four static windows:
*                   pd 0 / inputs low, pd 0 / high, pd 1 / high, pd 1 / low
.include ../spice/vt_switches.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* electrode stand-in: 20 kOhm / 5 pF lumped with C_t = 2 pF
r_line sense el 20k
c_line el 0 5p
c_t el 0 2p

* phase sources, each through 2 kOhm
vs_pd s_pd 0 pwl 0 {vccd} 1u {vccd} 1.003u 0 7u 0 7.003u {vccd}
r_pd s_pd pd 2k
vs_dis s_dis 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_dis s_dis dis 2k
vs_rst s_rst 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_rst s_rst rst 2k
vs_pre s_pre 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0
r_pre s_pre pre 2k
vs_vct s_vct 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_vct s_vct vct 2k
vs_az s_az 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_az s_az az 2k
vs_rsti s_rsti 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_rsti s_rsti rsti 2k
vs_amp s_amp 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_amp s_amp amp 2k
vs_rep s_rep 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_rep s_rep rep 2k
vs_sin s_sin 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_sin s_sin sin 2k
vs_cmp s_cmp 0 pwl 0 0 2u 0 2.003u {vccd} 2.5u {vccd} 2.503u 0 3u 0 3.003u {vccd} 3.5u {vccd} 3.503u 0 4u 0 4.003u {vccd} 4.5u {vccd} 4.503u 0 5u 0 5.003u {vccd} 8.5u {vccd} 8.503u 0
r_cmp s_cmp cmp 2k
vs_shr s_shr 0 pwl 0 0 2.6u 0 2.603u {vccd} 2.9u {vccd} 2.903u 0 3.6u 0 3.603u {vccd} 3.9u {vccd} 3.903u 0 4.6u 0 4.603u {vccd} 4.9u {vccd} 4.903u 0
r_shr s_shr shr 2k

x1 vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb rsti_h rsti_hb
+ cmp_h cmp_hb pd_h pd_hb vt_switches

* next-stage switch-gate loads on every port pair (internal rst, pre, shr
* drive their own switches inside the block)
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

.tran 1n 10.5u 0 2n

* delays and 50 ns levels
.meas tran d_dis_h_r trig v(dis) val={vccd/2} td=2.9u rise=1 targ v(dis_h) val={vdd/2} td=2.9u rise=1
.meas tran v_dis_h_r find v(dis_h) at=3.05u
.meas tran d_dis_hb_r trig v(dis) val={vccd/2} td=2.9u rise=1 targ v(dis_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_dis_hb_r find v(dis_hb) at=3.05u
.meas tran d_dis_h_f trig v(dis) val={vccd/2} td=3.4u fall=1 targ v(dis_h) val={vdd/2} td=3.4u fall=1
.meas tran v_dis_h_f find v(dis_h) at=3.55u
.meas tran d_dis_hb_f trig v(dis) val={vccd/2} td=3.4u fall=1 targ v(dis_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_dis_hb_f find v(dis_hb) at=3.55u
.meas tran d_rst_h_r trig v(rst) val={vccd/2} td=2.9u rise=1 targ v(x1.rst_h) val={vdd/2} td=2.9u rise=1
.meas tran v_rst_h_r find v(x1.rst_h) at=3.05u
.meas tran d_rst_hb_r trig v(rst) val={vccd/2} td=2.9u rise=1 targ v(x1.rst_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_rst_hb_r find v(x1.rst_hb) at=3.05u
.meas tran d_rst_h_f trig v(rst) val={vccd/2} td=3.4u fall=1 targ v(x1.rst_h) val={vdd/2} td=3.4u fall=1
.meas tran v_rst_h_f find v(x1.rst_h) at=3.55u
.meas tran d_rst_hb_f trig v(rst) val={vccd/2} td=3.4u fall=1 targ v(x1.rst_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_rst_hb_f find v(x1.rst_hb) at=3.55u
.meas tran d_pre_h_r trig v(pre) val={vccd/2} td=2.9u rise=1 targ v(x1.pre_h) val={vdd/2} td=2.9u rise=1
.meas tran v_pre_h_r find v(x1.pre_h) at=3.05u
.meas tran d_pre_hb_r trig v(pre) val={vccd/2} td=2.9u rise=1 targ v(x1.pre_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_pre_hb_r find v(x1.pre_hb) at=3.05u
.meas tran d_pre_h_f trig v(pre) val={vccd/2} td=3.4u fall=1 targ v(x1.pre_h) val={vdd/2} td=3.4u fall=1
.meas tran v_pre_h_f find v(x1.pre_h) at=3.55u
.meas tran d_pre_hb_f trig v(pre) val={vccd/2} td=3.4u fall=1 targ v(x1.pre_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_pre_hb_f find v(x1.pre_hb) at=3.55u
.meas tran d_vct_h_r trig v(vct) val={vccd/2} td=2.9u rise=1 targ v(vct_h) val={vdd/2} td=2.9u rise=1
.meas tran v_vct_h_r find v(vct_h) at=3.05u
.meas tran d_vct_hb_r trig v(vct) val={vccd/2} td=2.9u rise=1 targ v(vct_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_vct_hb_r find v(vct_hb) at=3.05u
.meas tran d_vct_h_f trig v(vct) val={vccd/2} td=3.4u fall=1 targ v(vct_h) val={vdd/2} td=3.4u fall=1
.meas tran v_vct_h_f find v(vct_h) at=3.55u
.meas tran d_vct_hb_f trig v(vct) val={vccd/2} td=3.4u fall=1 targ v(vct_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_vct_hb_f find v(vct_hb) at=3.55u
.meas tran d_az_h_r trig v(az) val={vccd/2} td=2.9u rise=1 targ v(az_h) val={vdd/2} td=2.9u rise=1
.meas tran v_az_h_r find v(az_h) at=3.05u
.meas tran d_az_hb_r trig v(az) val={vccd/2} td=2.9u rise=1 targ v(az_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_az_hb_r find v(az_hb) at=3.05u
.meas tran d_az_h_f trig v(az) val={vccd/2} td=3.4u fall=1 targ v(az_h) val={vdd/2} td=3.4u fall=1
.meas tran v_az_h_f find v(az_h) at=3.55u
.meas tran d_az_hb_f trig v(az) val={vccd/2} td=3.4u fall=1 targ v(az_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_az_hb_f find v(az_hb) at=3.55u
.meas tran d_rsti_h_r trig v(rsti) val={vccd/2} td=2.9u rise=1 targ v(rsti_h) val={vdd/2} td=2.9u rise=1
.meas tran v_rsti_h_r find v(rsti_h) at=3.05u
.meas tran d_rsti_hb_r trig v(rsti) val={vccd/2} td=2.9u rise=1 targ v(rsti_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_rsti_hb_r find v(rsti_hb) at=3.05u
.meas tran d_rsti_h_f trig v(rsti) val={vccd/2} td=3.4u fall=1 targ v(rsti_h) val={vdd/2} td=3.4u fall=1
.meas tran v_rsti_h_f find v(rsti_h) at=3.55u
.meas tran d_rsti_hb_f trig v(rsti) val={vccd/2} td=3.4u fall=1 targ v(rsti_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_rsti_hb_f find v(rsti_hb) at=3.55u
.meas tran d_amp_h_r trig v(amp) val={vccd/2} td=2.9u rise=1 targ v(amp_h) val={vdd/2} td=2.9u rise=1
.meas tran v_amp_h_r find v(amp_h) at=3.05u
.meas tran d_amp_hb_r trig v(amp) val={vccd/2} td=2.9u rise=1 targ v(amp_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_amp_hb_r find v(amp_hb) at=3.05u
.meas tran d_amp_h_f trig v(amp) val={vccd/2} td=3.4u fall=1 targ v(amp_h) val={vdd/2} td=3.4u fall=1
.meas tran v_amp_h_f find v(amp_h) at=3.55u
.meas tran d_amp_hb_f trig v(amp) val={vccd/2} td=3.4u fall=1 targ v(amp_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_amp_hb_f find v(amp_hb) at=3.55u
.meas tran d_rep_h_r trig v(rep) val={vccd/2} td=2.9u rise=1 targ v(rep_h) val={vdd/2} td=2.9u rise=1
.meas tran v_rep_h_r find v(rep_h) at=3.05u
.meas tran d_rep_hb_r trig v(rep) val={vccd/2} td=2.9u rise=1 targ v(rep_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_rep_hb_r find v(rep_hb) at=3.05u
.meas tran d_rep_h_f trig v(rep) val={vccd/2} td=3.4u fall=1 targ v(rep_h) val={vdd/2} td=3.4u fall=1
.meas tran v_rep_h_f find v(rep_h) at=3.55u
.meas tran d_rep_hb_f trig v(rep) val={vccd/2} td=3.4u fall=1 targ v(rep_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_rep_hb_f find v(rep_hb) at=3.55u
.meas tran d_sin_h_r trig v(sin) val={vccd/2} td=2.9u rise=1 targ v(sin_h) val={vdd/2} td=2.9u rise=1
.meas tran v_sin_h_r find v(sin_h) at=3.05u
.meas tran d_sin_hb_r trig v(sin) val={vccd/2} td=2.9u rise=1 targ v(sin_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_sin_hb_r find v(sin_hb) at=3.05u
.meas tran d_sin_h_f trig v(sin) val={vccd/2} td=3.4u fall=1 targ v(sin_h) val={vdd/2} td=3.4u fall=1
.meas tran v_sin_h_f find v(sin_h) at=3.55u
.meas tran d_sin_hb_f trig v(sin) val={vccd/2} td=3.4u fall=1 targ v(sin_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_sin_hb_f find v(sin_hb) at=3.55u
.meas tran d_cmp_h_r trig v(cmp) val={vccd/2} td=2.9u rise=1 targ v(cmp_h) val={vdd/2} td=2.9u rise=1
.meas tran v_cmp_h_r find v(cmp_h) at=3.05u
.meas tran d_cmp_hb_r trig v(cmp) val={vccd/2} td=2.9u rise=1 targ v(cmp_hb) val={vdd/2} td=2.9u fall=1
.meas tran v_cmp_hb_r find v(cmp_hb) at=3.05u
.meas tran d_cmp_h_f trig v(cmp) val={vccd/2} td=3.4u fall=1 targ v(cmp_h) val={vdd/2} td=3.4u fall=1
.meas tran v_cmp_h_f find v(cmp_h) at=3.55u
.meas tran d_cmp_hb_f trig v(cmp) val={vccd/2} td=3.4u fall=1 targ v(cmp_hb) val={vdd/2} td=3.4u rise=1
.meas tran v_cmp_hb_f find v(cmp_hb) at=3.55u
.meas tran d_shr_h_r trig v(shr) val={vccd/2} td=3.5u rise=1 targ v(x1.shr_h) val={vdd/2} td=3.5u rise=1
.meas tran v_shr_h_r find v(x1.shr_h) at=3.65u
.meas tran d_shr_hb_r trig v(shr) val={vccd/2} td=3.5u rise=1 targ v(x1.shr_hb) val={vdd/2} td=3.5u fall=1
.meas tran v_shr_hb_r find v(x1.shr_hb) at=3.65u
.meas tran d_shr_h_f trig v(shr) val={vccd/2} td=3.8u fall=1 targ v(x1.shr_h) val={vdd/2} td=3.8u fall=1
.meas tran v_shr_h_f find v(x1.shr_h) at=3.95u
.meas tran d_shr_hb_f trig v(shr) val={vccd/2} td=3.8u fall=1 targ v(x1.shr_hb) val={vdd/2} td=3.8u rise=1
.meas tran v_shr_hb_f find v(x1.shr_hb) at=3.95u
.meas tran d_pd_h_f trig v(pd) val={vccd/2} td=0.9u fall=1 targ v(pd_h) val={vdd/2} td=0.9u fall=1
.meas tran v_pd_h_f find v(pd_h) at=1.05u
.meas tran d_pd_hb_f trig v(pd) val={vccd/2} td=0.9u fall=1 targ v(pd_hb) val={vdd/2} td=0.9u rise=1
.meas tran v_pd_hb_f find v(pd_hb) at=1.05u
.meas tran d_pd_h_r trig v(pd) val={vccd/2} td=6.9u rise=1 targ v(pd_h) val={vdd/2} td=6.9u rise=1
.meas tran v_pd_h_r find v(pd_h) at=7.05u
.meas tran d_pd_hb_r trig v(pd) val={vccd/2} td=6.9u rise=1 targ v(pd_hb) val={vdd/2} td=6.9u fall=1
.meas tran v_pd_hb_r find v(pd_hb) at=7.05u

* failures: sum over all 48 output edges
.meas tran nf0 param='(v_dis_h_r < 0.9*vdd) + (v_dis_hb_r > 0.1*vdd) + (v_dis_h_f > 0.1*vdd) + (v_dis_hb_f < 0.9*vdd) + (v_rst_h_r < 0.9*vdd) + (v_rst_hb_r > 0.1*vdd) + (v_rst_h_f > 0.1*vdd) + (v_rst_hb_f < 0.9*vdd)'
.meas tran nf1 param='(v_pre_h_r < 0.9*vdd) + (v_pre_hb_r > 0.1*vdd) + (v_pre_h_f > 0.1*vdd) + (v_pre_hb_f < 0.9*vdd) + (v_vct_h_r < 0.9*vdd) + (v_vct_hb_r > 0.1*vdd) + (v_vct_h_f > 0.1*vdd) + (v_vct_hb_f < 0.9*vdd)'
.meas tran nf2 param='(v_az_h_r < 0.9*vdd) + (v_az_hb_r > 0.1*vdd) + (v_az_h_f > 0.1*vdd) + (v_az_hb_f < 0.9*vdd) + (v_rsti_h_r < 0.9*vdd) + (v_rsti_hb_r > 0.1*vdd) + (v_rsti_h_f > 0.1*vdd) + (v_rsti_hb_f < 0.9*vdd)'
.meas tran nf3 param='(v_amp_h_r < 0.9*vdd) + (v_amp_hb_r > 0.1*vdd) + (v_amp_h_f > 0.1*vdd) + (v_amp_hb_f < 0.9*vdd) + (v_rep_h_r < 0.9*vdd) + (v_rep_hb_r > 0.1*vdd) + (v_rep_h_f > 0.1*vdd) + (v_rep_hb_f < 0.9*vdd)'
.meas tran nf4 param='(v_sin_h_r < 0.9*vdd) + (v_sin_hb_r > 0.1*vdd) + (v_sin_h_f > 0.1*vdd) + (v_sin_hb_f < 0.9*vdd) + (v_cmp_h_r < 0.9*vdd) + (v_cmp_hb_r > 0.1*vdd) + (v_cmp_h_f > 0.1*vdd) + (v_cmp_hb_f < 0.9*vdd)'
.meas tran nf5 param='(v_shr_h_r < 0.9*vdd) + (v_shr_hb_r > 0.1*vdd) + (v_shr_h_f > 0.1*vdd) + (v_shr_hb_f < 0.9*vdd) + (v_pd_h_f > 0.1*vdd) + (v_pd_hb_f < 0.9*vdd) + (v_pd_h_r < 0.9*vdd) + (v_pd_hb_r > 0.1*vdd)'
.meas tran lshift_fail param='nf0 + nf1 + nf2 + nf3 + nf4 + nf5'

* worst delay: running maximum
.meas tran mx0 param='max(d_dis_h_r, d_dis_hb_r)'
.meas tran mx1 param='max(mx0, d_dis_h_f)'
.meas tran mx2 param='max(mx1, d_dis_hb_f)'
.meas tran mx3 param='max(mx2, d_rst_h_r)'
.meas tran mx4 param='max(mx3, d_rst_hb_r)'
.meas tran mx5 param='max(mx4, d_rst_h_f)'
.meas tran mx6 param='max(mx5, d_rst_hb_f)'
.meas tran mx7 param='max(mx6, d_pre_h_r)'
.meas tran mx8 param='max(mx7, d_pre_hb_r)'
.meas tran mx9 param='max(mx8, d_pre_h_f)'
.meas tran mx10 param='max(mx9, d_pre_hb_f)'
.meas tran mx11 param='max(mx10, d_vct_h_r)'
.meas tran mx12 param='max(mx11, d_vct_hb_r)'
.meas tran mx13 param='max(mx12, d_vct_h_f)'
.meas tran mx14 param='max(mx13, d_vct_hb_f)'
.meas tran mx15 param='max(mx14, d_az_h_r)'
.meas tran mx16 param='max(mx15, d_az_hb_r)'
.meas tran mx17 param='max(mx16, d_az_h_f)'
.meas tran mx18 param='max(mx17, d_az_hb_f)'
.meas tran mx19 param='max(mx18, d_rsti_h_r)'
.meas tran mx20 param='max(mx19, d_rsti_hb_r)'
.meas tran mx21 param='max(mx20, d_rsti_h_f)'
.meas tran mx22 param='max(mx21, d_rsti_hb_f)'
.meas tran mx23 param='max(mx22, d_amp_h_r)'
.meas tran mx24 param='max(mx23, d_amp_hb_r)'
.meas tran mx25 param='max(mx24, d_amp_h_f)'
.meas tran mx26 param='max(mx25, d_amp_hb_f)'
.meas tran mx27 param='max(mx26, d_rep_h_r)'
.meas tran mx28 param='max(mx27, d_rep_hb_r)'
.meas tran mx29 param='max(mx28, d_rep_h_f)'
.meas tran mx30 param='max(mx29, d_rep_hb_f)'
.meas tran mx31 param='max(mx30, d_sin_h_r)'
.meas tran mx32 param='max(mx31, d_sin_hb_r)'
.meas tran mx33 param='max(mx32, d_sin_h_f)'
.meas tran mx34 param='max(mx33, d_sin_hb_f)'
.meas tran mx35 param='max(mx34, d_cmp_h_r)'
.meas tran mx36 param='max(mx35, d_cmp_hb_r)'
.meas tran mx37 param='max(mx36, d_cmp_h_f)'
.meas tran mx38 param='max(mx37, d_cmp_hb_f)'
.meas tran mx39 param='max(mx38, d_shr_h_r)'
.meas tran mx40 param='max(mx39, d_shr_hb_r)'
.meas tran mx41 param='max(mx40, d_shr_h_f)'
.meas tran mx42 param='max(mx41, d_shr_hb_f)'
.meas tran mx43 param='max(mx42, d_pd_h_f)'
.meas tran mx44 param='max(mx43, d_pd_hb_f)'
.meas tran mx45 param='max(mx44, d_pd_h_r)'
.meas tran mx46 param='max(mx45, d_pd_hb_r)'
.meas tran tpd_ns param='mx46*1e9'

* power-down gating
.meas tran g_dis_h_hi find v(dis_h) at=8.4u
.meas tran g_dis_hb_hi find v(dis_hb) at=8.4u
.meas tran g_pre_h_hi find v(x1.pre_h) at=8.4u
.meas tran g_pre_hb_hi find v(x1.pre_hb) at=8.4u
.meas tran g_az_h_hi find v(az_h) at=8.4u
.meas tran g_az_hb_hi find v(az_hb) at=8.4u
.meas tran g_shr_h_hi find v(x1.shr_h) at=8.4u
.meas tran g_shr_hb_hi find v(x1.shr_hb) at=8.4u
.meas tran g_amp_h_hi find v(amp_h) at=8.4u
.meas tran g_amp_hb_hi find v(amp_hb) at=8.4u
.meas tran g_rep_h_hi find v(rep_h) at=8.4u
.meas tran g_rep_hb_hi find v(rep_hb) at=8.4u
.meas tran g_sin_h_hi find v(sin_h) at=8.4u
.meas tran g_sin_hb_hi find v(sin_hb) at=8.4u
.meas tran g_cmp_h_hi find v(cmp_h) at=8.4u
.meas tran g_cmp_hb_hi find v(cmp_hb) at=8.4u
.meas tran g_rst_h_hi find v(x1.rst_h) at=8.4u
.meas tran g_rst_hb_hi find v(x1.rst_hb) at=8.4u
.meas tran g_rsti_h_hi find v(rsti_h) at=8.4u
.meas tran g_rsti_hb_hi find v(rsti_hb) at=8.4u
.meas tran g_vct_h_hi find v(vct_h) at=8.4u
.meas tran g_vct_hb_hi find v(vct_hb) at=8.4u
.meas tran g_dis_h_lo find v(dis_h) at=0.9u
.meas tran g_dis_hb_lo find v(dis_hb) at=0.9u
.meas tran g_pre_h_lo find v(x1.pre_h) at=0.9u
.meas tran g_pre_hb_lo find v(x1.pre_hb) at=0.9u
.meas tran g_az_h_lo find v(az_h) at=0.9u
.meas tran g_az_hb_lo find v(az_hb) at=0.9u
.meas tran g_shr_h_lo find v(x1.shr_h) at=0.9u
.meas tran g_shr_hb_lo find v(x1.shr_hb) at=0.9u
.meas tran g_amp_h_lo find v(amp_h) at=0.9u
.meas tran g_amp_hb_lo find v(amp_hb) at=0.9u
.meas tran g_rep_h_lo find v(rep_h) at=0.9u
.meas tran g_rep_hb_lo find v(rep_hb) at=0.9u
.meas tran g_sin_h_lo find v(sin_h) at=0.9u
.meas tran g_sin_hb_lo find v(sin_hb) at=0.9u
.meas tran g_cmp_h_lo find v(cmp_h) at=0.9u
.meas tran g_cmp_hb_lo find v(cmp_hb) at=0.9u
.meas tran g_rst_h_lo find v(x1.rst_h) at=0.9u
.meas tran g_rst_hb_lo find v(x1.rst_hb) at=0.9u
.meas tran g_rsti_h_lo find v(rsti_h) at=0.9u
.meas tran g_rsti_hb_lo find v(rsti_hb) at=0.9u
.meas tran g_vct_h_lo find v(vct_h) at=0.9u
.meas tran g_vct_hb_lo find v(vct_hb) at=0.9u
.meas tran ng0 param='(g_dis_h_hi > 0.1*vdd) + (g_dis_hb_hi < 0.9*vdd) + (g_pre_h_hi > 0.1*vdd) + (g_pre_hb_hi < 0.9*vdd) + (g_az_h_hi > 0.1*vdd) + (g_az_hb_hi < 0.9*vdd) + (g_shr_h_hi > 0.1*vdd) + (g_shr_hb_hi < 0.9*vdd) + (g_amp_h_hi > 0.1*vdd) + (g_amp_hb_hi < 0.9*vdd) + (g_rep_h_hi > 0.1*vdd)'
.meas tran ng1 param='(g_rep_hb_hi < 0.9*vdd) + (g_sin_h_hi > 0.1*vdd) + (g_sin_hb_hi < 0.9*vdd) + (g_cmp_h_hi > 0.1*vdd) + (g_cmp_hb_hi < 0.9*vdd) + (g_rst_h_hi < 0.9*vdd) + (g_rst_hb_hi > 0.1*vdd) + (g_rsti_h_hi < 0.9*vdd) + (g_rsti_hb_hi > 0.1*vdd) + (g_vct_h_hi < 0.9*vdd) + (g_vct_hb_hi > 0.1*vdd)'
.meas tran ng2 param='(g_dis_h_lo > 0.1*vdd) + (g_dis_hb_lo < 0.9*vdd) + (g_pre_h_lo > 0.1*vdd) + (g_pre_hb_lo < 0.9*vdd) + (g_az_h_lo > 0.1*vdd) + (g_az_hb_lo < 0.9*vdd) + (g_shr_h_lo > 0.1*vdd) + (g_shr_hb_lo < 0.9*vdd) + (g_amp_h_lo > 0.1*vdd) + (g_amp_hb_lo < 0.9*vdd) + (g_rep_h_lo > 0.1*vdd)'
.meas tran ng3 param='(g_rep_hb_lo < 0.9*vdd) + (g_sin_h_lo > 0.1*vdd) + (g_sin_hb_lo < 0.9*vdd) + (g_cmp_h_lo > 0.1*vdd) + (g_cmp_hb_lo < 0.9*vdd) + (g_rst_h_lo < 0.9*vdd) + (g_rst_hb_lo > 0.1*vdd) + (g_rsti_h_lo < 0.9*vdd) + (g_rsti_hb_lo > 0.1*vdd) + (g_vct_h_lo < 0.9*vdd) + (g_vct_hb_lo > 0.1*vdd)'
.meas tran gate_fail param='ng0 + ng1 + ng2 + ng3'

* static VDDA current, four windows clear of every edge
.meas tran i_w1 avg i(vdda) from=1.4u to=1.95u
.meas tran i_w2 avg i(vdda) from=5.6u to=6.95u
.meas tran i_w3 avg i(vdda) from=7.6u to=8.45u
.meas tran i_w4 avg i(vdda) from=9.4u to=10.5u
.meas tran idda_static_na param='-1e9*min(min(i_w1, i_w2), min(i_w3, i_w4))'
.end
