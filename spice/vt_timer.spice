* vt_timer: amplification timer

* R_t length, the overall scale of T: 7.55 MOhm at tt, 27 C
.param rt_len = 7584
* C_u, 0.31 pF
.param ctu_side = 12.3
* part unit: sets C_0 to 16.05 C_u with R_t's own end capacitance
.param ctr_side = 6.60
* kick unit, 66 fF of C_0
.param ck_side = 5.60
* divider unit, 1.0 pF
.param cdu_side = 22.21
* divider trim, four times the 21 fF on mid
.param cdc_side = 6.40

*---- gates on VDDA ----------------------------------------------------------
.subckt vt_tm_inv vdda vss a y
XMP y a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_y y vss 2f
.ends vt_tm_inv

.subckt vt_tm_nor2 vdda vss a b y
XMPA n1 a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB y b n1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_y y vss 2f
.ends vt_tm_nor2

.subckt vt_tm_nor3 vdda vss a b c y
XMPA n1 a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB n2 b n1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC y c n2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_y y vss 2f
.ends vt_tm_nor3

.subckt vt_tm_nand3 vdda vss a b c y
XMPA y a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB y b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC y c vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA y a n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB n1 b n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC n2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_y y vss 2f
.ends vt_tm_nand3

*---- timing capacitor: C_tm = C_0 + code * C_u, top plates on top -------------
.subckt vt_tm_array top vss kick bit3 bit2 bit1 bit0
* C_0: 15 units, the part unit and the kick unit
XC00 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC01 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC02 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC03 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC04 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC05 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC06 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC07 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC08 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC09 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC10 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC11 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC12 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC13 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC14 top vss sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XC0R top vss sky130_fd_pr__cap_mim_m3_1 w={ctr_side} l={ctr_side}
XC0K top kick sky130_fd_pr__cap_mim_m3_1 w={ck_side} l={ck_side}

* trim units in unit cells, bottom plates switched to ground. Switches at L = 2
* leak 5 pA each at ff, 85 C; their widths keep each bit's R*C below 0.1 us.
XCB0 top b0 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XMB0 b0 bit0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1A top b1 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB1B top b1 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XMB1 b1 bit1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB2A top b2 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB2B top b2 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB2C top b2 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB2D top b2 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XMB2 b2 bit2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCB3A top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3B top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3C top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3D top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3E top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3F top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3G top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XCB3H top b3 sky130_fd_pr__cap_mim_m3_1 w={ctu_side} l={ctu_side}
XMB3 b3 bit3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire from each bottom plate to its switch
Cw_b0 b0 vss 3f
Cw_b1 b1 vss 3f
Cw_b2 b2 vss 4f
Cw_b3 b3 vss 5f
.ends vt_tm_array

*------------------------------------------------------------------------------
.subckt vt_timer vdda vccd vss mode trim3 trim2 trim1 trim0 tmr rsti_h sin_h amp_h pd_h pd_hb nb amp_g flag

*---- level shifters ----------------------------------------------------------
XLM vdda vccd vss mode mode_s mode_sb vt_sw_ls
XLT vdda vccd vss tmr tmr_s tmr_sb vt_sw_ls
XL3 vdda vccd vss trim3 bit3 bit3_b vt_sw_ls
XL2 vdda vccd vss trim2 bit2 bit2_b vt_sw_ls
XL1 vdda vccd vss trim1 bit1 bit1_b vt_sw_ls
XL0 vdda vccd vss trim0 bit0 bit0_b vt_sw_ls

*---- enables ----------------------------------------------------------------
* Every shifter output meets a NOR whose other input is high in power-down, so
* a shifter left half-way without VCCD draws no current downstream. pd_h alone
* gates the block; pd_hb is not used.
XGME vdda vss mode_sb pd_h me vt_tm_nor2
XGMB vdda vss me meb vt_tm_inv
XGTE vdda vss tmr_sb meb ten vt_tm_nor2
XGTB vdda vss ten tenb vt_tm_inv
* comparators biased from tmr until the flag
XGCE vdda vss tenb q cen vt_tm_nor2
XGCB vdda vss cen cenb vt_tm_inv

*---- flag latch, reset dominant ---------------------------------------------
XGS vdda vss cmpb fen_lb set vt_tm_nor2
XGQ vdda vss rsti_h meb qb q vt_tm_nor3
XGQB vdda vss set q qb vt_tm_nor2
Cw_q q vss 5f

*---- gated amplification line -----------------------------------------------
XGAI vdda vss amp_h amp_hb vt_tm_inv
* output NOR with 2/0.5 series pMOS: about 1 ns into vt_gm's drain switch
XMAPA ga1 amp_hb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAPB amp_g q ga1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMANA amp_g amp_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMANB amp_g q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*---- flag to VCCD -----------------------------------------------------------
XMF1P flag_b q vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N flag_b q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2P flag flag_b vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2N flag flag_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- ramp -------------------------------------------------------------------
XGRS vdda vss sin_h me qb rt_onb vt_tm_nand3
* supply switch: 4/0.5 keeps its on-resistance near 0.03% of R_t at ss
XMRS rt_top rt_onb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT rt_top ramp vss sky130_fd_pr__res_high_po w=0.35 l={rt_len}
* ramp reset: L = 2 holds its leakage near 5 pA at ff, 85 C against 70 nA of
* ramp current at the threshold
XMRR ramp rsti_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*---- timing capacitor --------------------------------------------------------
* The kick unit's bottom plate steps with rt_top from 0 to VDDA at the start,
* so the ramp starts with C_k * VDDA of charge. That takes back C_k / ln(5) of
* fixed capacitance on the ramp (wire, comparator gates) at every code and
* supply, and most of the fine comparator's delay.
XCT ramp vss rt_top bit3 bit2 bit1 bit0 vt_tm_array

*---- threshold: MIM divider, x = 4/5 of VDDA ---------------------------------
* mid is let go about 0.2 us before dtop rises, and reset some 20 ns after
* dtop is down, so its charge is never cut short and it never dips below ground
XMD1P d1 ten vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1N d1 nb d1s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1E d1s ten vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* slow input: L = 2 keeps the crowbar current to a few uA
XMD2P e1 d1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2N e1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGD3 vdda vss e1 e2 vt_tm_inv
* dtop driver: about 1 ns into the divider's 0.8 pF
XMDTP dtop e2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDTN dtop e2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dz rises through 0.42/20 once dtop is down
XMZN dz dtop vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZP dz dtop vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCZ dz vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMZ2P dz_b dz vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ2N dz_b dz vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGDR vdda vss ten dz_b mid_rst vt_tm_nor2
XMDR mid mid_rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four units from dtop (bottom plates) to mid, one from mid to ground, and the
* trim that cancels the gates, junction and wire on mid
XCDT1 mid dtop sky130_fd_pr__cap_mim_m3_1 w={cdu_side} l={cdu_side}
XCDT2 mid dtop sky130_fd_pr__cap_mim_m3_1 w={cdu_side} l={cdu_side}
XCDT3 mid dtop sky130_fd_pr__cap_mim_m3_1 w={cdu_side} l={cdu_side}
XCDT4 mid dtop sky130_fd_pr__cap_mim_m3_1 w={cdu_side} l={cdu_side}
XCDB mid vss sky130_fd_pr__cap_mim_m3_1 w={cdu_side} l={cdu_side}
XCDC mid dtop sky130_fd_pr__cap_mim_m3_1 w={cdc_side} l={cdc_side}

*---- early comparator: wakes the fine one below the threshold ---------------
* The ramp side is four times wider, so it trips 55-100 mV early over the
* corners (n*Vt*ln(4) and the second stage's own tilt); its delay of about
* 0.5 us does not matter there. At 0.42 um the mid side's narrow-channel shift
* took all of that away at ff, -40 C. The pair is 8/1 against 2/1 for its
* offset: 7.4 mV sigma at ff, 3.6 V, -40 C (30 draws) against a 52 mV lead,
* where 4/0.5 against 1/0.5 gave 12.7 mV.
XECT ecs nb ect vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XECE ect cen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XECP eo ramp ecs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XECM edm mid ecs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XELD edm edm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XELO eo edm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEK1 eo cen vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEK2 edm cen vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* eo only falls to the pair's source, so a pMOS stage against a 50 nA sink
* makes the logic level
XEGP early eo vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGN early nb egs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEGE egs cen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEGK early cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEBP early_b early vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEBN early_b early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGFE vdda vss cenb early_b fen vt_tm_nor2

* Release the fine comparator's outputs about 0.2 us after its bias: its mirror
* diode starts at VDDA, and until it settles the ramp side pulls o1 down, which
* set the latch 20 mV early. 200 nA discharges about 23 fF.
XMFP fen_d fen vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN fen_d nb fds vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFE fds fen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCFD fen_d vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMFLP fen_late fen_d vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFLN fen_late fen_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGFB vdda vss fen_late fen_lb vt_tm_inv

*---- fine comparator: ramp against mid, 1 uA for the last 2-15 us ------------
* tail: a copy of the 2/4 bias diode. Its switch sits below it: above it, the
* common source fell 0.8 V into the empty tail node as fen rose, and the kick
* set the latch 20 mV early.
XMCT cs nb ct vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCE ct fen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input pair 4/2: 8 um2 for offset
XMCP xp ramp cs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCM xm mid cs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes, gates on VDDA: o1 sees a 0.42 um drain, not the pair's 4 um, and
* moves twice as fast
XMKP o1 vdda xp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKM dm vdda xm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mirror load, diode on the threshold side
XMLD dm dm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLO o1 dm vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* disabled: o1 and dm at VDDA, o2 at ground; o1 and o2 held until fen_late
XMK1 o1 fen_late vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 dm fen vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage: minimum pMOS for the least load on o1, against a 200 nA sink
XMS2 o2 o1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2L o2 nb s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2E s2 fen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 o2 fen_lb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGCO vdda vss o2 cmpb vt_tm_inv

*---- estimated wire loads ---------------------------------------------------
* ramp: from the array to R_t and the comparators
Cw_ramp ramp vss 15f
Cw_mid mid vss 10f
Cw_rtop rt_top vss 5f
Cw_dtop dtop vss 10f
Cw_o1 o1 vss 1f
Cw_o2 o2 vss 1f
Cw_eo eo vss 1f
Cw_ampg amp_g vss 5f
Cw_flag flag vss 3f
.ends vt_timer
