vastouch noise: M1's drain current noise during amplification and V_int's rms on C_int
* One frame from power-down at trim 8 (T = 85 clocks), C_t = 2 pF, phases from
* PWL at VCCD levels through 2 kOhm. Frame 1 runs clock c over 4 + c to 5 + c us,
* so amplification runs from 112 to 197 us.
.include $ROOT/benches/world.spice
.include $ROOT/benches/phases_trim8.inc
.param ct=2
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vpd pd_src 0 PWL(0 {vccd} 2u {vccd} 2.003u 0)
Rpd pd_src pd 2k
Xline sense far vt_line
Ct far 0 {ct*1p}
Xsw vdda vccd 0 sense v_f v_r pd dis rst pre vct az shr rsti amp rep sin cmp
+ dis_h dis_hb vct_h vct_hb az_h az_hb sin_h sin_hb amp_h amp_hb rep_h rep_hb
+ rsti_h rsti_hb cmp_h cmp_hb pd_h pd_hb vt_switches
Xgm vdda 0 v_f v_r dis_h az_hb vct_hb sin_h sin_hb amp_h rep_h pd_hb vint t3 vt_gm
Xint vint rsti_h 0 vt_int
Xlad t0 t1 t2 t3 0 vt_ladder

* M1 as in vt_gm, biased for .noise
* Its gate and drain sit on ideal sources set from the transient's V_a and
* V_int, because .noise needs a DC point and V_a floats on C_c during
* amplification. H turns the drain current into a voltage, 1 V per A.
XN1A nd ng n1b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1B n1b ng n1c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1C n1c ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vg ng 0 dc 2 ac 1
Vd nd 0 dc 0.3
Hn nout 0 Vd 1

.tran 20n 200u 0 100n

.control
run
meas tran va_amp find v(xgm.va) at=154.5u
meas tran vint_mid find v(vint) at=154.5u
meas tran vint_end find v(vint) at=196.9u
set va_amp = $&va_amp
set vint_mid = $&vint_mid
set vint_end = $&vint_end
alter vg dc = $va_amp
alter vd dc = $vint_mid

* drain current at that point
op
let id_na = 1e9*i(vd)
echo "id_na = $&id_na"

* spectrum, fine enough that sin^2 of the integrator is sampled near 1 MHz
noise v(nout) vg dec 2000 1 3meg
setplot noise1
let f = frequency
let s = onoise_spectrum*onoise_spectrum
let n = length(f)
let tamp = 85e-6
let cint = 7.62e-12
let pi = 3.14159265358979

* integration on C_int over T: |H(f)| = sin(pi f T) / (pi f C_int)
let h = sin(pi*f*tamp)/(pi*f*cint)
let g = s*h*h
let df = f[1,n-1] - f[0,n-2]
let ga = (g[1,n-1] + g[0,n-2])/2
let var_total = mean(ga*df)*(n-1)

* white part from the density at 100 kHz
* The density rises again by about 7% towards 1 MHz, so the flicker part is
* taken as what the whole integral holds above the white one, never below 0.
let s_white = s[10000]
let var_white = s_white*tamp/2/(cint*cint)
let var_flicker = var_total - var_white
if var_flicker < 0
  let var_flicker = 0
end

let si_1hz_fa = 1e15*sqrt(s[0])
let si_1k_fa = 1e15*sqrt(s[6000])
let si_100k_fa = 1e15*sqrt(s_white)
let si_1meg_fa = 1e15*sqrt(s[12000])
let sigma_white_uv = 1e6*sqrt(var_white)
let sigma_total_uv = 1e6*sqrt(var_total)
let sigma_flicker_uv = 1e6*sqrt(var_flicker)
echo "va_amp_v = $va_amp"
echo "vint_mid_v = $vint_mid"
echo "vint_end_v = $vint_end"
echo "si_1hz_fa = $&si_1hz_fa"
echo "si_1khz_fa = $&si_1k_fa"
echo "si_100khz_fa = $&si_100k_fa"
echo "si_1mhz_fa = $&si_1meg_fa"
echo "sigma_white_uv = $&sigma_white_uv"
echo "sigma_flicker_uv = $&sigma_flicker_uv"
echo "sigma_total_uv = $&sigma_total_uv"
quit
.endc
.end
