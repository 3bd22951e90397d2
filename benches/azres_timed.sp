vastouch azres_timed: the drain currents left by the auto-zero in the timed mode
* As azres, in the timed mode at trim 10 (start slot S = 140 clocks), the
* slow corner's timed pick and the longest slot any corner picks, so the
* shortest auto-zero (47 clocks) of the three corners. The timer ends the
* amplification through amp_g. In clock 192 - S = 52 (t = 56-57 us) the drains
* sit on the grounded C_int and on the ladder while V_a and V_ar hold their
* auto-zero values.
.include $ROOT/benches/world.spice
.include $ROOT/benches/phases_timed_trim10.inc
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vpd pd_src 0 PWL(0 {vccd} 2u {vccd} 2.003u 0)
Rpd pd_src pd 2k
* mode and trim 1010, static
Vmode mode 0 {vccd}
Vtr3 trim3 0 {vccd}
Vtr2 trim2 0 0
Vtr1 trim1 0 {vccd}
Vtr0 trim0 0 0
* the timer comparator's bias line: 1 uA into a 2/4 nMOS diode, as in the channel
Ib vdda nb 1u
XMBN nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xline sense far vt_line
Ct far 0 2p
Xsw vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb
+ rsti_h rsti_hb cmp_h cmp_hb pd_h pd_hb vt_switches
Xtm vdda vccd 0 mode trim3 trim2 trim1 trim0 tmr rsti_h sin_h amp_h pd_h pd_hb nb
+ amp_g flag vt_timer
Cfl flag 0 5f
Xgm vdda 0 v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_g rep_h pd_hb vint t3 vt_gm
* separate returns of the integrator and the ladder
Xint vint rsti_h gint vt_int
Vgint gint 0 0
Xlad t0 t1 t2 t3 glad vt_ladder
Vglad glad 0 0
.tran 20n 200u 0 100n
.save v(vint) v(t3) v(xgm.va) i(vgint) i(vglad) v(amp_g)
.meas tran i_res_m1 avg i(vgint) from=56.5u to=56.95u
.meas tran i_amp_m1 avg i(vgint) from=100u to=110u
.meas tran i_res_rep avg i(vglad) from=56.5u to=56.95u
.meas tran i_amp_rep avg i(vglad) from=100u to=110u
.meas tran az_residual_m1 param='i_res_m1/i_amp_m1'
.meas tran az_residual_rep param='i_res_rep/i_amp_rep'
.meas tran az_residual param='max(abs(az_residual_m1), abs(az_residual_rep))'
.meas tran i_amp_na param='1e9*abs(i_amp_m1)'
.meas tran t_amp_end when v(amp_g)={vdd/2} fall=1
.end
