vastouch azres: M1's and the replica's drain current left by the auto-zero, over their amplification current (DR-2, R3-1)
* vt_int and vt_ladder return to ground through sources of their own, so
* i(Vgint) is M1's drain current and i(Vglad) the eight replica units' (all
* of it flows into C_int and its reset, or into the ladder and its capacitors).
* Longest trim (15, T = 143 clocks), so the shortest auto-zero (44 clocks); one
* frame from power-down, C_t = 2 pF, phases from PWL at VCCD levels through 2 kOhm.
* az opens after clock 190 - T = 47. In clock 192 - T = 49 (t = 53-54 us) the
* drains already sit on the grounded C_int and on the ladder while V_c, V_cr
* float at VDDA, so V_a and V_ar still hold their auto-zero values: the current
* then is the residual. Amplification runs from clock 50 to 192 (t = 54-197 us).
.include $ROOT/benches/world.spice
.include $ROOT/benches/phases_trim15.inc
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vpd pd_src 0 PWL(0 {vccd} 2u {vccd} 2.003u 0)
Rpd pd_src pd 2k
Xline sense far vt_line
Ct far 0 2p
Xsw vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb
+ rsti_h rsti_hb cmp_h cmp_hb pd_h pd_hb vt_switches
Xgm vdda 0 v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb vint t3 vt_gm
* separate returns of the integrator and the ladder
Xint vint rsti_h gint vt_int
Vgint gint 0 0
Xlad t0 t1 t2 t3 glad vt_ladder
Vglad glad 0 0
.tran 20n 200u 0 100n
.save v(vint) v(t3) v(xgm.va) i(vgint) i(vglad)
* residual: the last half of clock 49, after the drain switches' closing
* transients; amplification current: mid-frame
.meas tran i_res_m1 avg i(vgint) from=53.5u to=53.95u
.meas tran i_amp_m1 avg i(vgint) from=150u to=160u
.meas tran i_res_rep avg i(vglad) from=53.5u to=53.95u
.meas tran i_amp_rep avg i(vglad) from=150u to=160u
.meas tran az_residual_m1 param='i_res_m1/i_amp_m1'
.meas tran az_residual_rep param='i_res_rep/i_amp_rep'
.meas tran az_residual param='max(abs(az_residual_m1), abs(az_residual_rep))'
.meas tran i_amp_na param='1e9*abs(i_amp_m1)'
.meas tran i_res_unit_pa param='1e12*abs(i_res_rep)/8'
.meas tran va_az find v(xgm.va) at=51.95u
.end
