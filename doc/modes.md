# Mutual-capacitance drive and fine quantizer

Two modes join the default and timed modes of the channel. Each is set by a
static pin of its own and runs on the same core: the share capacitor, the
auto-zeroed transconductor and its replica, the integrator, the ladder and the
four comparators are those of the default mode, unchanged. With both pins low
the channel is exactly the default (or timed) channel. Change a mode pin only
while pd is high, as with mode.

| pin | direction | use |
|---|---|---|
| mut | in, VCCD, static | 1: the TX pin steps during the share (mutual-capacitance drive) |
| fine | in, VCCD, static | 1: the comparators decide several times a frame and level3..level0 carry a 16-level code |
| tx | out, VDDA | TX electrode drive from vt_tx; low in the default mode and in power-down |
| level3..level0 | out, VCCD | the fine level, 0 to 15, registered with code and valid |

This plan was read by one reviewer before the modes were built, and is
amended by that reading (MR-1 to MR-5 and FR-1 to FR-9 in the design review
table). Its figures are hand estimates from the equations of the default
mode at typical (C_s = 18.06 pF, k = 0.796, d = 19 mV, C_p = 5 pF, 3.3 V).

## Mutual-capacitance drive (mut = 1)

The TX electrode is a second line, coupled to the sensed RX electrode (the
sense pin) through C_m. vt_tx drives TX from VDDA. TX rises while rst holds
RX at ground, so C_m charges to VDDA with no charge on RX, and falls one
clock after shr has connected C_s to RX, so RX receives -C_m VDDA during the
share. The rest of the frame, the trim and the taps are the default mode's.
A finger takes C_m away, which lowers the step on M1's gate, and the
sequencer inverts the comparators' q into code, so 1111 still means no touch
(a large C_m) and a touch takes the code towards 0000.

| pin | direction | use in the mutual mode |
|---|---|---|
| mut | in, VCCD, static | 1 selects the mode; change it only while pd is high |
| tx | out, VDDA | the TX electrode; low with mut = 0, in power-down and with VCCD absent |
| code3..code0 | out, VCCD | NOT q: bit j is 1 while C_m is above boundary j |

An open TX line reads 0000, the strongest touch, so you can tell a broken TX
electrode from no touch (1111).

### Timing

txe comes from a flop of the sequencer, so each edge of TX follows a rising
clock edge by the shifter's and the line's delay. The clocks are those of a
frame of T clocks of amplification (T = 85 at the typical trim 8).

| event | at the start of clock | trim 8 |
|---|---|---|
| TX rises (rst holds RX at ground) | 1 | 1 |
| rst opens | 188 - T | 103 |
| shr closes, C_s onto RX | 189 - T | 104 |
| TX falls | 190 - T | 105 |
| az opens | 191 - T | 106 |
| sin rises | 193 - T | 108 |
| strobe (cmp) | 194 | 194 |

No phase line moves on TX's falling edge (MR-3). The TX line's far end is
within 1% of ground 678-679 ns after txe falls at all three corners with
C_m = 3 pF (tx bench), so RX has the two clocks before sin to settle.

### Equation

With C_x0 = C_e + C_p the electrode's fixed load (5.035 pF at typical) the
share gives

    V_F = (C_s - C_m) VDDA / (C_s + C_x0 + C_t + C_m)
    dV  = VDDA - V_F = VDDA (C_x0 + C_t + 2 C_m) / (C_s + C_x0 + C_t + C_m)

and V_int follows dV as in the default mode, V_int = A (dV + d/k)^2. A fit
of the six runs of trimmed_mutual at each corner (C_t = 0, C_s and C_e of
the corner's vt_switches run in dV) gives:

| corner | trim | C_s, C_x0 (pF) | A (1/V) | d/k (V) | largest error of V_int |
|---|---|---|---|---|---|
| typical, 3.3 V | 8 | 18.06, 5.035 | 0.634 | 0.035 | 0.8% |
| slow, 2.7 V | 13 | 20.20, 5.034 | 1.103 | 0.051 | 0.6% |
| fast, 3.6 V | 3 | 16.01, 5.036 | 0.391 | 0.062 | 1.0% |

These runs have vt_tx, vt_switches, vt_ladder, vt_timer and vt_sw_ls as
schematics and vt_gm, vt_int and vt_cmp extracted.

The boundaries are the default mode's boundaries in dV. Mapped to C_m at
C_t = 0 they lie at C_m = C_s b / (2 C_s + C_x0 + b) for b = 0.5, 1.5, 2.5
and 4 pF, and the code points are the images of the default points b = 0,
1, 2, 3 and 5 pF (MR-1).

| boundary | image of the default (pF) | typical (pF) | slow (pF) | fast (pF) |
|---|---|---|---|---|
| 0 | 0.217 | 0.236 | 0.156 | 0.173 |
| 1 | 0.635 | 0.662 | 0.580 | 0.598 |
| 2 | 1.034 | 1.068 | 0.983 | 1.008 |
| 3 | 1.600 | 1.637 | 1.544 | 1.589 |

The measured boundaries are read from trimmed_mutual's six runs at each
corner, where V_int less each tap changes sign, by linear interpolation
between the two runs around it. No model is used. The runs are 0.4-0.7 pF
apart, and V_int's curvature there moves a boundary by less than 0.01 pF.
They sit where the default mode's boundaries in C_t sit after that
corner's trim residual (-1.6% at typical, +1.5% at slow, +2.9% at fast).

### The finger's own capacitance

A finger adds C_t on RX as it removes C_m, and C_t raises dV as C_m does, at

    (dV/dC_t) / (dV/dC_m) = (C_s - C_m) / (2 C_s + C_x0 + C_t)

which is 0.418 at C_m = 0.84 pF and typical (0.426 at slow, 0.409 at
fast). trimmed_mutual reads V_int's slope in C_t (1 pF of C_t at C_m = 0.84
pF) over its slope in C_m (0.43 to 1.23 pF): 0.421 at typical, 0.431 at
slow and 0.409 at fast (MR-5). A finger that
removes 0.5 pF of C_m and adds 1 pF of C_t therefore moves the code as a
loss of 0.08 pF of C_m alone, and one that adds 2.4 times the C_m it
removes leaves no signal.

### Codes and margins

trimmed_mutual picks the trim exactly as the default trimmed bench (27 C,
3.3 V, the corner's process) and then runs the whole channel at the corner
with mut = 1, the TX line on the tx pin and C_t = 0. The code is frame 2's,
the first after wake, and frame 1 reads 1111 with valid low.

| C_m (pF) | code | typical margin (mV) | slow margin (mV) | fast margin (mV) |
|---|---|---|---|---|
| 0 | 0000 | 62.0 | 41.8 | 40.8 |
| 0.43 | 0001 | 50.2 | 43.6 | 42.2 |
| 0.84 | 0011 | 50.3 | 44.2 | 44.3 |
| 1.23 | 0111 | 48.7 | 76.3 | 58.2 |
| 1.96 | 1111 | 103.1 | 137.0 | 102.4 |
| 3 (over range) | 1111 | 457.7 | 504.7 | 406.4 |

Every code is right at the three corners, with a least margin of 48.7 mV
(typical, trim 8), 41.8 mV (slow, trim 13) and 40.8 mV (fast, trim 3) against
the 14 mV of code_margin_mutual.

### Power

The driver charges the TX line and C_m to VDDA once a frame, (C_p + C_m)
VDDA^2 f. The tx bench (vt_tx alone on its own supplies, TX line and C_m =
3 pF to the RX line, one 200 us frame at the typical trim) reads:

| corner | VDDA current | VDDA power | VCCD power |
|---|---|---|---|
| typical, 3.3 V | 0.134 uA | 0.44 uW | 0.1 nW |
| slow, 2.7 V | 0.109 uA | 0.29 uW | 0.1 nW |
| fast, 3.6 V | 0.147 uA | 0.53 uW | 0.3 nW |

In the whole-channel runs the charge that the tx pin gives its line is
0.161 uA at typical, 0.133 uA at slow and 0.173 uA at fast at C_m = 3 pF,
and less at
smaller C_m. The deck cannot separate vt_tx's share of VDDA there, so that
figure leaves out the driver's own switching, which the block bench holds.
TX stays below 0.01 mV in power-down with txe held high, and below 0.1 uV
with VCCD absent and pd_h high, where vt_tx draws 0.03-0.55 nA.

### Choosing the mode

Use the mutual mode when the sensor is a TX and RX electrode pair whose C_m
lies in 0.2-2 pF and a finger removes a large part of it. It reads the
coupling between the two electrodes rather than one electrode's load to
ground, so what counts is the finger's loss of C_m less 0.42 times its own
C_t on RX. Stay in the default mode for a single electrode, or where a
finger adds much more C_t on RX than the C_m it removes. The mode costs
about 0.5 uW more from VDDA and nothing from VCCD.

### Rows and runs

| row | bench | limit | corners |
|---|---|---|---|
| codes_mutual | trimmed_mutual | all six codes right | typical, slow, fast |
| code_margin_mutual | trimmed_mutual | 14 mV at least | typical, slow, fast |
| tx_edges_mutual | trimmed_mutual | txe rises at clock 1 and falls at 190 - T, once a frame | typical, slow, fast |
| frame1_quiet_mutual | trimmed_mutual | frame 1 reads 1111, valid low | typical |
| tx_settle | tx | 1000 ns at most | typical, slow, fast |
| tx_power | tx | 1 uW at most | typical |
| tx_pd | tx | 10 mV at most | typical, slow, fast |
| tx_novccd | tx | 10 mV at most | fast |
| tx_current, tx_line_current_mutual, ct_over_cm_slope | tx, trimmed_mutual | printed | typical, slow, fast |

The planted fault tx_shifter_outputs_swapped takes vt_tx's shifter outputs
the wrong way round, so TX rises as txe falls, during the share. The tx
bench then reads TX's far end still high 99.7 us after txe falls, and
tx_settle fails.

`make crossings-mutual` runs trimmed_mutual at the six crossings of the
default mode (signoff/crossings). Each crossing is seven whole-channel runs
of about two minutes after its trim search.

| crossing | trim | codes | least margin |
|---|---|---|---|
| hot_low_ss (ss, 2.7 V, 85 C, passives high) | 13 | all six right | 25.4 mV at C_m = 1.23 pF |
| hot_low_tt (tt, 2.7 V, 85 C) | 8 | all six right | 11.5 mV at C_m = 1.23 pF, missed |
| hot_low_ff (ff, 2.7 V, 85 C, passives low) | 3 | all six right | 22.3 mV at C_m = 0.43 pF |
| cold_split_ff (ff, 3.6 V / 1.62 V, -40 C) | not run | | |
| ss_passives_low (ss, 2.7 V, -40 C, passives low) | not run | | |
| ff_passives_high (ff, 3.6 V, 85 C, passives high) | not run | | |

At tt, 2.7 V, 85 C the mutual mode keeps the default mode's miss at that
crossing (11.0 mV at C_t = 3 pF, whose image is C_m = 1.23 pF). Both modes
share the taps and the trim, so the res_high_po ladder's +514 ppm/K moves
their boundaries alike. The three crossings marked not run were left out
for time.

The figures come from `signoff sim` runs of trimmed_mutual and tx on this
build, with vt_tx as a schematic.

## Fine quantizer (fine = 1)

The comparators decide up to eight times during one amplification, and once
more after it, instead of once after it. V_int rises as I t / C_int, so comparator j at time t_k says 1
while

    I < I_j T / t_k          (I_j: the current that puts V_int on tap j at T)

Each strobe time thus scales all four taps' thresholds by T / t_k. The
strobes give up to 32 thresholds, of which a fixed mask selects 15,
placed near the boundaries C_t = 0.375 m pF (m = 1..15). The level is the
number of selected decisions that found V_int above its tap (level3..0), so 0 means
C_t below the first boundary and 15 above the last. The fine level is a sum
of steps, each rising with the current, so it is monotonic in C_t by
construction, up to a decision-dependent kick of about 0.2 mV. One strobe
has r = 1 exactly, so code3..0 in the fine mode carry the default
boundaries, decided with V_int still rising.

The ratios come from a fit on the model, with the default taps. A
continuous fit with seven strobes reads a largest level-width error of
18.5%; whole clocks at T = 85 move a boundary near 5.6 pF by up to 0.10 pF,
27% of a level, so the fit must see the rounded clocks. The last strobe is
the default one at clock 194, after amp has opened, so the amplification
lasts T_f = ceil(1.0625 T) clocks and starts at 193 - T_f. The auto-zero
shortens by T_f - T, 3 to 9 clocks, which raises the auto-zero residual
about as 1/t_az (listed as open).

The sequencer counts elapsed amplification time in units of T/64 with a
phase accumulator. A remainder register gains 64 each clock and loses T, or
2T where it can, because one subtraction a clock falls behind for T < 64.
The count runs one clock ahead of the frame, so cmp stays a flop decoded
from the next clock like every phase line. Strobe k makes cmp high for the
whole clock that begins e_k = ceil(U_k T / 64) clocks after the edge where
sin rises, and the hold switches open on that edge. The strobe with U = 64
thus samples V_int after exactly T clocks, as the default mode does. The
final strobe is the regular one in clock 194, after amp has opened. The
comparators' q is taken at the end of the clock after each strobe, so two
strobes must lie at least two clocks apart at every trim.

| trim | T | T_f | sin rises | strobes (clock) |
|---|---|---|---|---|
| 0 | 48 | 51 | 142 | 166 169 172 176 183 187 190 192 194 |
| 8 | 85 | 91 | 102 | 144 150 156 162 174 181 187 190 194 |
| 15 | 143 | 152 | 41 | 111 122 131 142 162 173 184 189 194 |

These are the clocks of the table in rtl/vt_fine_table.svh (U = 31 36 40
45 54 59 64 66, below) by the rule e_k = ceil(U_k T / 64).

rtl/vt_fine_table.svh holds K, the U_k and the K + 1 masks as two plain
case functions, so the fit's generator can overwrite it. Elaboration (Icarus
and Yosys) stops on a table whose strobes come closer than two clocks at any
trim or leave the amplification, that has no U = 64, or that counts more
than 15 decisions. Where the selected decisions place the 15 boundaries
is judged by the model rows, not by this check.

level is the number of selected decisions (mask bit set) in which q_j = 0,
that is V_int above tap j, summed over all K + 1 strobes. It is registered
with code and valid at the edge that ends clock 195, and code takes the
four q of the U = 64 strobe. Like code, level holds 0 from pd until frame
2's result. The mutual mode inverts code but not level, so there level
counts V_int above its tap as well and a lost C_m lowers it.

The fine registers (accumulator, strobe count, running sum and the U = 64
decision, 28 flops) are held at zero while fine = 0 or mode = 1, so they do
not switch in the other modes. With fine = 1 and mode = 1 the frame is the
timed one with a single strobe, valid stays low, level 0 and code 1111.
mut with fine runs the fine frame with TX, which falls at the start of
clock 190 - T_f. With fine = 0 and mut = 0 every output equals the
sequencer without the two modes, cycle for cycle: a Yosys equivalence check
(equiv_simple and equiv_induct over 5 clocks, async2sync for pd) proved all
130 matched signals equal. It was run once by hand and is not among the
tests. The sequencer grows from 236 to 502 cells (65 flops).

Three effects that the continuous fit leaves out are measured by the build
and taken into the model: the comparators' kick on V_int at each strobe
(4-5 fC into each input in the cmp bench, about 2.7 mV on V_int a strobe if
it stays, while the taps recover through the ladder), the ladder's settling
at the early strobes (its slowest time constant is about 8 us, and the first
strobe comes 28 us after sin at the shortest T), and the hold switches
reacquiring V_int between strobes.

### Fine quantizer as built

The strobe table in rtl/vt_fine_table.svh is written by scripts/finesched.py
(make fine-table). The fit uses the model's typical parameters from its block
runs, the taps' settling and the strobes' shift from finekick at typical, and
the real strobe clocks ceil(U T / 64) at T = 85. It searches the U_k by
coordinate descent from a hand-written start (U = 36 40 43 46 52 54 59 64)
and from 24 seeded random tables, and picks the 15 decisions for each U set
by a dynamic program on the largest width error.

| strobe | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | final |
|---|---|---|---|---|---|---|---|---|---|
| U (T/64) | 31 | 36 | 40 | 45 | 54 | 59 | 64 | 66 | (68) |
| clock after sin, T = 85 | 42 | 48 | 54 | 60 | 72 | 79 | 85 | 88 | 92 |
| mask (comparator 3..0) | 0001 | 0010 | 0100 | 0010 | 1001 | 1111 | 0110 | 1001 | 0100 |

The sequencer takes strobes up to U = 66, which stays two clocks clear of
the final strobe at every trim. With U at 64 or less the fit could not go
below 30.2%, because the only decision below tap 0's 0.525 pF boundary was
tap 0 at the final strobe. Level widths of the fit (model equations, typical
parameters, `finesched.py --check`, pF):

| T (clocks) | widths, level 0 to 15 | largest error |
|---|---|---|
| 85 (typical) | 0.381 0.409 0.382 0.354 0.347 0.299 0.363 0.416 0.451 0.389 0.362 0.403 0.419 0.310 0.386 0.328 | 20.4% |
| 48 | 0.356 0.392 0.373 0.399 0.301 0.387 0.321 0.361 0.429 0.426 0.022 0.712 0.311 0.403 0.478 0.329 | 94.2% |
| 59 (fast's pick) | 0.386 0.391 0.390 0.359 0.331 0.329 0.349 0.398 0.401 0.468 0.257 0.474 0.218 0.526 0.462 0.263 | 41.9% |
| 114 | 0.382 0.406 0.365 0.373 0.345 0.303 0.361 0.414 0.414 0.431 0.421 0.338 0.355 0.340 0.477 0.274 | 27.2% |
| 143 | 0.383 0.435 0.360 0.349 0.380 0.303 0.326 0.457 0.408 0.394 0.448 0.366 0.353 0.334 0.463 0.243 | 35.3% |

At other T the process is modelled by scaling C_int so that the U = 64
strobe keeps the typical boundaries, so these rows show only the rounding of
the strobe clocks and the settling counted in clocks.

finekick (benches/finekick.sp) runs the extracted vt_int and vt_cmp and the
ladder's schematic in two copies, one strobed eight times during a ramp at
trim 0's T (strobes 20 to 52 clocks after sin, 2 to 8 clocks apart), in 16 s
at each corner.

| finekick figure | typical | slow | fast |
|---|---|---|---|
| V_int less t3 before each strobe after the first, against no strobes (mV) | +1.3 to +1.9 | +1.0 to +1.5 | +1.1 to +2.4 |
| V_int left by the first strobe, 1 us after it (mV) | +3.9 | +2.6 | +5.3 |
| t3 during a strobe, recovered at the next one 1-8 us later (mV) | -2.1, then +2.4 to -0.1 | -1.1, then +1.3 to +0.2 | -3.0, then +4.2 to -0.5 |
| taps short of their end value 20, 29, 40, 48 clocks after sin (%) | 7.8, 2.3, 0.48, 0.13 | 12.2, 4.4, 1.25, 0.48 | 4.1, 0.87, 0.08, 0 |
| hold error (pair side less tap side, before each strobe, mV) | 0.05 or less | 0.07 or less | 0.07 or less |

The settling is fitted per tap as a exp(-t / tau) over the strobes (tau 6.7-6.9
us at typical, 8.6 us at slow, 5.2-5.3 us at fast), and the shift as one value
taken from the second strobe on (1.83 mV at typical, 1.39 mV at slow, 2.19 mV
at fast). The model (model/vastouch_model.sv) decides at every cmp rise with
V_int still rising, on the taps as they settle and with that shift.
model/tb_model.sv (with FINE defined) also counts the level from the table
and the model's decisions, and the bench compares that count with the
sequencer's.

### Model sweep at the corners

model_fine sweeps C_t from 0 to 6 pF in 0.005 pF steps at the corner's own
trim pick (about 1.4 minutes a corner).

| figure | typical | slow | fast |
|---|---|---|---|
| trim (T, T_f) | 8 (85, 91) | 13 (123, 131) | 3 (59, 63) |
| strobes, clocks after sin | 42 48 54 60 72 79 85 88 92 | 60 70 77 87 104 114 123 127 132 | 29 34 37 42 50 55 59 61 64 |
| boundaries 1-5 (pF) | 0.367 0.778 1.163 1.518 1.868 | 0.172 0.577 0.952 1.292 1.647 | 0.217 0.617 1.018 1.382 1.723 |
| boundaries 6-10 (pF) | 2.167 2.532 2.953 3.407 3.797 | 1.953 2.282 2.708 3.118 3.522 | 2.062 2.422 2.837 3.268 3.748 |
| boundaries 11-15 (pF) | 4.162 4.568 4.992 5.303 5.693 | 3.953 4.262 4.598 4.957 5.443 | 4.127 4.518 4.803 5.312 5.842 |
| largest width error | 21.3% | 54.0% (level 0, 0.172 pF) | 58.0% (level 15, 0.158 pF) |
| steps back | 0 | 0 | 0 |
| sequencer's level against the bench's count | equal | equal | equal |
| code3..0 boundaries, fine against default (pF) | 0.017 lower at most | 0.014 lower at most | 0.024 lower at most |

At slow the whole scale sits about 0.2 pF low (the default mode's own
boundaries read 0.301, 1.305, 2.294 and 3.745 pF there), so level 0 narrows
and level 15 widens. Between levels 1 and 14 slow's widths lie within 29%.
At fast the rounded strobe clocks at T = 59 squeeze level 15 and widen
levels 13 and 14 (0.51 and 0.53 pF).

### Transistors

`trimmed.py --fine` (bench trimmed_fine) picks the default mode's trim at
27 C and 3.3 V for the corner's process, runs the model at the corner inside
the bench for its 15 level boundaries, and then runs the whole channel
(benches/chan.sp with fine = 1, the sequencer co-simulated) at the middles
of levels 0, 3, 6, 9, 12 and 15. Level 0 runs from 0 pF and level 15 ends at
6 pF. It reads frame 2's level3..0, code3..0 and valid 2.5 clocks after the
final strobe, and checks every cmp rise against the strobe clocks of
scripts/frame.py. The margin of a run is the least distance of V_int from
the tap of a selected decision, 5 ns before its strobe, signed against the
side the level needs. The selected decisions are ranked by tap over elapsed
integration time, and the lowest `level` of them must find V_int above the
tap. A corner's six runs go three at a time, 4-5 minutes each on one core.

| corner | level read at the six middles (pF) | margin (mV) | code3..0 |
|---|---|---|---|
| typical | 0 (0.184), 3 (1.340), 6 (2.350), 9 (3.603), 12 (4.780), 15 (5.846) | 23.6, 15.6, 19.0, 14.0, 14.7, 4.6 | 1111 1110 1100 1000 0000 0000 |
| slow | 0 (0.086), 3 (1.123), 6 (2.118), 9 (3.320), 12 (4.430), 15 (5.721) | 11.2, 17.6, 20.9, 19.2, 11.8, 20.9 | 1111 1110 1100 1000 0000 0000 |
| fast | 0 (0.109), 3 (1.200), 6 (2.243), 9 (3.508), 12 (4.660), **14** (5.921) | 13.5, 14.5, 15.0, 15.9, 4.0, -1.5 | 1111 1110 1100 1000 0000 0000 |

Every run has valid high in frame 2, code 1111 with valid low and level 0 in
frame 1, and its strobes on the clocks of scripts/frame.py. The levels are
right at typical and slow. At fast level 15's middle reads 14, and the least
margin misses 14 mV at all three corners. Above about 4.5 pF the
transistors' boundaries lie about 0.1 pF above the model's, and a level
narrower than 0.375 pF leaves its middle closer to a boundary (the failure
notes hold the analysis). Both rows stand in the pending list.

The strobes' share of the VDDA energy of frame 2, from the same runs (the
charge from 20 ns before each strobe of the amplification to half a clock
after it, less the clock before it, largest of the six runs):

| corner | energy a strobe (pJ) | eight strobes, share of VDDA | VDDA power of the frame (uW) |
|---|---|---|---|
| typical | 10.9 | 7.7% | 5.76 |
| slow | 6.8 | 5.8% | 4.73 |
| fast | 14.6 | 9.5% | 6.19 |

The final strobe is the default mode's own and is not counted. The bias pin
and VCCD are outside these figures (the sequencer is co-simulated and draws
no current).

### Planted fault

tests/faults/ladder_tap_caps_doubled.patch draws the ladder's four tap
capacitors at 41.6 x 41.6 um, twice their area. The taps then settle with
tau of about 14.2 us instead of 6.7 us. The default mode's code boundaries
move by less than 0.01 pF, but the fine mode's early strobes decide on taps
several percent short: model_fine at typical reads 101% largest width error
(level 10 0.045 pF wide), so the row model_fine_width fails (one run of 1.4
minutes).

### Crossings

make crossings-fine runs trimmed_fine at the six crossings of the default
and timed modes (rows levels_crossings_fine and level_margin_crossings_fine
in signoff/crossings/vastouch_crossings.toml), about 30 minutes a crossing
on one core. It has not been run yet.

## Rows of the two modes

| mode | rows |
|---|---|
| both | codes at typical, slow and fast after the default trim pick, least margin against six sigma of offset (14 mV, as code_margin), the code of frame 2 after pd falls, VDDA power from the co-simulated code bench (the VCCD figure is the default transistor-level run's) |
| mut | TX low in power-down and in the default mode, TX driver current, C_t sensitivity (printed) |
| fine | model sweep at each corner: the 15 boundaries, the largest level-width error at typical (30% at most), steps back (0), the sequencer's level against the bench's count (0 apart); transistors at the middles of six levels at typical, slow and fast (levels_fine, all right; level_margin_fine, 14 mV) |

The six crossings of each mode are make targets (crossings-mutual,
crossings-fine). Each mode has a planted circuit fault caught by one of its
rows.
