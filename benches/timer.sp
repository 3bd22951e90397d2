vastouch timer: vt_timer's length against R_t * C_tm measured on copies
.include $ROOT/spice/vt_switches.spice
.include $ROOT/spice/vt_timer.spice

* trim code (the row's at) and its bits
.param code = 8
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param x_nom = 0.8

* supplies, the block on a VDDA source of its own
Vdda vdda 0 {vdd}
Vtm vdda_tm 0 {vdd}
Vccd vccd 0 {vccd}

* bias line: 1 uA into a 2/4 nMOS diode, at ground in power-down
Ib vdda nb PWL(0 0 2u 0 2.01u 1u 212.99u 1u 213u 0)
XMB nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
Cw_nb nb 0 10f

* VDDA-level phases: pd until 2 us and from 213 us, timing from 13 us
Vpd pd_s 0 PWL(0 {vdd} 2u {vdd} 2.003u 0 213u 0 213.003u {vdd})
Rpd pd_s pd_h 2k
Vpdb pdb_s 0 PWL(0 0 2u 0 2.003u {vdd} 213u {vdd} 213.003u 0)
Rpdb pdb_s pd_hb 2k
Vrsti rsti_s 0 PWL(0 {vdd} 13u {vdd} 13.003u 0 188u 0 188.003u {vdd})
Rrsti rsti_s rsti_h 2k
Vsin sin_s 0 PWL(0 0 13u 0 13.003u {vdd} 185u {vdd} 185.003u 0)
Rsin sin_s sin_h 2k
* amp_h a clock before the start, as the frame has it; its fall is the fallback
Vamp amp_s 0 PWL(0 0 12u 0 12.003u {vdd} 183u {vdd} 183.003u 0)
Ramp amp_s amp_h 2k

* VCCD-level inputs: tmr three clocks before the start
Vtmr tmr_s 0 PWL(0 0 10u 0 10.003u {vccd} 183u {vccd} 183.003u 0)
Rtmr tmr_s tmr 2k
Vmode mode_s 0 {vccd}
Rmode mode_s mode 2k
Vt3 t3_s 0 {vccd*bit3}
Rt3 t3_s trim3 2k
Vt2 t2_s 0 {vccd*bit2}
Rt2 t2_s trim2 2k
Vt1 t1_s 0 {vccd*bit1}
Rt1 t1_s trim1 2k
Vt0 t0_s 0 {vccd*bit0}
Rt0 t0_s trim0 2k

* block under test, amp_g on vt_gm's drain switch, flag on a flop's input
Xdut vdda_tm vccd 0 mode trim3 trim2 trim1 trim0 tmr rsti_h sin_h amp_h pd_h pd_hb nb amp_g flag vt_timer
XMO dm_load amp_g vint_load 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Rdm dm_load 0 1G
Rvl vint_load 0 1G
Cw_amp amp_g 0 20f
Cflag flag 0 5f

* the same block with mode = 0
Vtm0 vdda_tm0 0 {vdd}
Xoff vdda_tm0 vccd 0 0 trim3 trim2 trim1 trim0 tmr rsti_h sin_h amp_h pd_h pd_hb nb amp_g0 flag0 vt_timer
XMO0 dm_load0 amp_g0 vint_load0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Rdm0 dm_load0 0 1G
Rvl0 vint_load0 0 1G
Cw_amp0 amp_g0 0 20f
Cflag0 flag0 0 5f

* the block with VCCD absent while VDDA ramps; pd_h follows VDDA, as the
* channel's pd shifter gives it then
Vtmn vdda_n 0 PWL(0 0 10u {vdd})
Rpdn vdda_n pd_n 2k
Xnov vdda_n 0 0 0 0 0 0 0 0 pd_n 0 0 pd_n 0 0 amp_gn flagn vt_timer
Cw_ampn amp_gn 0 25f

* copy of R_t with VDDA across it
Vrc rc_top 0 {vdd}
XRC rc_top rc_bot 0 sky130_fd_pr__res_high_po w=0.35 l={rt_len}
Vrcm rc_bot 0 0

* copy of the timing capacitor with its switches at this code, all bottom
* plates at ground, charged by 0.5 uA from 1 us
Icc 0 cc PWL(0 0 1u 0 1.001u 0.5u)
Rcc cc 0 1T
XK cc 0 0 kb3 kb2 kb1 kb0 vt_tm_array
Vk3 kb3 0 {vdd*bit3}
Vk2 kb2 0 {vdd*bit2}
Vk1 kb1 0 {vdd*bit1}
Vk0 kb0 0 {vdd*bit0}

* copy of R_t for the capacitance at its lower end. Its upper end follows the
* lower, so 20 nA charges only that capacitance.
Icr 0 cr PWL(0 0 1u 0 1.001u 20n)
Rcr cr 0 1T
XRD cr_top cr 0 sky130_fd_pr__res_high_po w=0.35 l={rt_len}
Ecr cr_top 0 cr 0 1

.save v(sin_h) v(amp_h) v(amp_g) v(amp_g0) v(flag) v(xdut.ramp) v(xdut.mid) v(xdut.dtop)
+ v(xdut.fen_late) v(cc) v(cr) i(vtm) i(vtm0) i(vtmn) i(vrcm)
* A 50 ns step read T 0.08% short at code 0; 20 ns agrees with 5 ns.
.tran 10n 230u 0 20n

* length: sin_h's rise to amp_g's fall
.meas tran t_sin when v(sin_h)={vdd/2} rise=1
.meas tran t_end when v(amp_g)={vdd/2} fall=1
.meas tran t_timer_us param='(t_end - t_sin)*1e6'

* pieces: R_t, C_tm, R_t's own capacitance, the divider
.meas tran i_rc avg i(vrcm) from=1u to=5u
.meas tran r_t_mohm param='vdd/i_rc*1e-6'
.meas tran t_cc when v(cc)=1.0 rise=1
.meas tran c_tm_pf param='0.5u*(t_cc - 1.001u)/1.0*1e12'
.meas tran t_cr when v(cr)=0.5 rise=1
.meas tran c_rt_pf param='20n*(t_cr - 1.001u)/0.5*1e12'
.meas tran v_mid find v(xdut.mid) at=12.5u
.meas tran v_dtop find v(xdut.dtop) at=12.5u
.meas tran x_divider param='v_mid/v_dtop'
.meas tran v_trip find v(xdut.ramp) when v(amp_g)={vdd/2} fall=1
.meas tran x_trip param='v_trip/vdd'

* against the ideal RC timer
.meas tran t_ideal_us param='log(1/(1 - x_nom))*r_t_mohm*(c_tm_pf + c_rt_pf)'
.meas tran timer_error_pct param='100*(t_timer_us/t_ideal_us - 1)'

* fine comparator released before the crossing; flag follows the latch
.meas tran t_wake when v(xdut.fen_late)={vdd/2} rise=1
.meas tran wake_lead_us param='(t_end - t_wake)*1e6'
.meas tran t_flag when v(flag)={vccd/2} rise=1
.meas tran flag_delay_ns param='(t_flag - t_end)*1e9'

* divider: mid may dip below ground only if it is reset before dtop is down
.meas tran v_mid_low min v(xdut.mid) from=183u to=200u
.meas tran mid_low_mv param='v_mid_low*1e3'

* block's VDDA current: idle, one 200 us frame from tmr's rise, power-down
.meas tran i_idle avg i(vtm) from=5u to=9u
.meas tran idle_na param='-i_idle*1e9'
.meas tran i_frame avg i(vtm) from=10u to=210u
.meas tran frame_ua param='-i_frame*1e6'
.meas tran frame_uw param='-i_frame*vdd*1e6'
.meas tran i_pd avg i(vtm) from=220u to=230u
.meas tran pd_na param='-i_pd*1e9'

* mode 0: amp_g follows amp_h, and nothing runs
.meas tran t_amp_rise when v(amp_h)={vdd/2} rise=1
.meas tran t_g0_rise when v(amp_g0)={vdd/2} rise=1
.meas tran t_amp_fall when v(amp_h)={vdd/2} fall=1
.meas tran t_g0_fall when v(amp_g0)={vdd/2} fall=1
.meas tran mode0_rise_ns param='(t_g0_rise - t_amp_rise)*1e9'
.meas tran mode0_fall_ns param='(t_g0_fall - t_amp_fall)*1e9'
.meas tran i_mode0 avg i(vtm0) from=10u to=210u
.meas tran mode0_na param='-i_mode0*1e9'

* VCCD absent
.meas tran i_novccd avg i(vtmn) from=20u to=230u
.meas tran novccd_na param='-i_novccd*1e9'
.end
