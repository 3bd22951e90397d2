vastouch azres: the transconductor's current at the end of auto-zero over its amplification current (DR-2)
* vt_gm on a supply of its own, so I(Vgm) is M1's and M1r's current alone.
* Longest trim (15, T = 143 clocks), so the shortest auto-zero (44 clocks); one
* frame from power-down, C_t = 2 pF, phases from PWL at VCCD levels through 2 kOhm.
* az ends after clock 190 - T = 47 (t = 52 us); amplification runs from 50 to 193 (t = 54-197 us).
.include $ROOT/benches/world.spice
.include $ROOT/benches/phases_trim15.inc
Vdda vdda 0 {vdd}
Vgm vdda_gm 0 {vdd}
Vccd vccd 0 {vccd}
Vpd pd_src 0 PWL(0 {vccd} 2u {vccd} 2.003u 0)
Rpd pd_src pd 2k
Xline sense far vt_line
Ct far 0 2p
Xsw vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb
+ rsti_h rsti_hb cmp_h cmp_hb pd_h pd_hb vt_switches
Xgm vdda_gm 0 v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb vint t3 vt_gm
Xint vint rsti_h 0 vt_int
Xlad t0 t1 t2 t3 0 vt_ladder
.tran 20n 200u 0 100n
.meas tran i_az avg i(vgm) from=51.5u to=51.95u
.meas tran i_amp avg i(vgm) from=150u to=160u
.meas tran az_residual param='i_az/i_amp'
.meas tran i_amp_na param='-1e9*i_amp'
.meas tran va_az find v(xgm.va) at=51.95u
.end
