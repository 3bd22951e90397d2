vt_gm gmmatch: replica drain current over M1's after one auto-zero and a common step
* One frame of vt_gm alone with 87 clocks of amplification (1 us each): pd for
* 2 us, dis from 4 us, az from 8 to 108 us, vct to 109 us, drain switches from
* 109 us, sin from 110 us. The VDDA-level phase lines come through 2 kOhm with
* 3 ns edges, and both drains are held at 0.8 V, so the replica should carry
* eight times M1's current.
.param vfrac=0.7
Vdda vdda 0 {vdd}

* phase lines
Vpd pd_src 0 PWL(0 0 2u 0 2.003u {vdd})
Rpd pd_src pd_hb 2k
Vdis dis_src 0 PWL(0 0 4u 0 4.003u {vdd} 8u {vdd} 8.003u 0)
Rdis dis_src dis_h 2k
Vaz az_src 0 PWL(0 {vdd} 8u {vdd} 8.003u 0 108u 0 108.003u {vdd})
Raz az_src az_hb 2k
Vvct vct_src 0 PWL(0 0 109u 0 109.003u {vdd})
Rvct vct_src vct_hb 2k
Vamp amp_src 0 PWL(0 0 109u 0 109.003u {vdd})
Ramp amp_src amp_h 2k
Vrep rep_src 0 PWL(0 0 109u 0 109.003u {vdd})
Rrep rep_src rep_h 2k
Vsin sin_src 0 PWL(0 0 110u 0 110.003u {vdd})
Rsin sin_src sin_h 2k
Vsinb sinb_src 0 PWL(0 {vdd} 110u {vdd} 110.003u 0)
Rsinb sinb_src sin_hb 2k

* V_F = V_R near the share level of C_t = 2.5 pF
Vshare share 0 {vfrac*vdd}
Rvf share v_f 1k
Rvr share v_r 1k

* drains held at 0.8 V
Vout out 0 0.8
Vlad lad 0 0.8

Xgm vdda 0 v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb out lad vt_gm

.save v(xgm.va) v(xgm.var) i(vout) i(vlad)
.tran 20n 131u 0 100n

* auto-zero points just before az opens
.meas tran va_az find v(xgm.va) at=107.9u
.meas tran var_az find v(xgm.var) at=107.9u
.meas tran az_gap_mv param='1000*(var_az-va_az)'

* drain currents 10 us into amplification
.meas tran i_main avg i(vout) from=120u to=130u
.meas tran i_rep avg i(vlad) from=120u to=130u
.meas tran i_main_na param='1e9*i_main'
.meas tran gm_ratio param='i_rep/i_main'
.end
