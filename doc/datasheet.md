# vastouch_readout datasheet

vastouch_readout is a self-capacitance touch-sense channel for the 3.3 V
analog domain of a microcontroller, delivered as a SKY130 hard macro. You
connect one electrode to it, and it gives you a 4-bit thermometer code every
200 us (5 kHz frames) within 30 uW. It has a power-down input and a defined
wake-up. The signal path is a threshold-voltage auto-zeroed pMOS
transconductor (M1) whose current charges an integrating capacitor C_int for
T clocks. A replica of eight M1 units feeds the comparators' reference ladder
from a reference charge share, so the threshold voltage and the mobility of
the pMOS cancel between the signal and the reference.

## Block diagram

```
  electrode             vt_switches                 vt_gm                       vt_int
  C_p + C_t     +--------------------+  C_c          V_a                   +---------+
  sense --------| rst: sense to vss  |--V_F--sin--||--+--|< M1 ---amp----->| C_int   |--V_int--+
                | pre: C_s to VDDA   |                | (dis, az, vct)     | rsti    |         |
                | shr: share C_s/C_x |                |                    +---------+         |
                | C_ref, C_sr share  |--V_R--sin--||--+--|< M1r --rep--+                       |
                | level shifters     |   C_c' = 8 C_c   V_ar  (8 x M1) |  vt_ladder            |
                +--------------------+                                 +->  taps T0..T3        |
                        ^ phase lines                                       C_int/4 each       |
                        |                                                        |             |
  clk, pd, trim[3:0] -> vt_seq (sky130_fd_sc_hd)  <---- q[3:0] <---- 4 x vt_cmp (V_int against T_j)
                        |
                        +--> code[3:0], valid
```

vt_switches, vt_gm, vt_int, vt_ladder and vt_cmp are analog blocks on VDDA.
vt_seq is the sequencer on VCCD, built from sky130_fd_sc_hd cells. The level
shifters in vt_switches carry the phase lines from VCCD to VDDA.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | 2.7-3.6 V | analog supply |
| vccd | supply | 1.62-1.98 V | logic supply |
| vss | ground | 0 V | the one ground (substrate) |
| sense | analog in/out | 0..VDDA | electrode, grounded in reset and in power-down |
| ibias | analog in | about 1 V at 1 uA | 1 uA into the pin from a VDDA-side source, tied to VDDA inside in power-down |
| clk | digital in | VCCD | 1 MHz, 200 clocks a frame |
| pd | digital in | VCCD | 1 = power-down, asynchronous, and the analog side's state while VCCD is absent; hold it high until VCCD and VDDA are up (no power-on reset) |
| mode | digital in | VCCD | static: 0 counts T in clocks (default), 1 is the timed mode; change it only while pd is high |
| trim[3:0] | digital in | VCCD | static, sets the amplification time T (see Trim and Timed amplification mode) |
| code[3:0] | digital out | VCCD | code[j] = 1 while V_int is below tap j, 1111 = no touch, 0000 = full touch |
| valid | digital out | VCCD | 0 from pd until frame 2's result, then 1 |
| mut | digital in | VCCD | static: 1 drives tx in the mutual-capacitance mode; change it only while pd is high |
| fine | digital in | VCCD | static: 1 is the fine quantizer (with mode = 0); change it only while pd is high |
| tx | analog out | 0..VDDA | TX electrode drive in the mutual mode, low otherwise and in power-down |
| level[3:0] | digital out | VCCD | fine level 0..15 in the fine mode (0 = no touch), 0 otherwise |

You must supply ibias from a high-impedance source on VDDA. The benches use a
cascoded pMOS mirror of the kit with an output resistance above 50 MOhm, so
the pin draws nothing when it is tied to VDDA in power-down.

## Default conditions

Every figure in this datasheet is taken under these conditions unless its
row names others.

| condition | value |
|---|---|
| VDDA | 3.3 V (range 2.7-3.6 V) |
| VCCD | 1.8 V (range 1.62-1.98 V) |
| temperature | 27 C (range -40 to 85 C) |
| process | tt, with the corners below |
| clock | 1 MHz, 3 ns edges through 1 kOhm |
| bias | 1 uA into ibias from a cascoded pMOS mirror of the kit on VDDA |
| electrode | 20 kOhm and 5 pF (C_p) in ten RC sections, C_t at the far end, no pad |
| trim | 8 (T = 85 clocks) at typical, picked per process at 27 C and 3.3 V |

| corner | process | VDDA, VCCD | temperature | resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 3.3 V, 1.8 V | 27 C | typical |
| slow | ss | 2.7 V, 1.62 V | -40 C | high |
| fast | ff | 3.6 V, 1.98 V | 85 C | low |

A pad or ESD structure on sense adds its capacitance to C_p and moves every
code boundary by about that amount, so you should count it into C_p.

## Operation

Each frame has four steps:

1. Auto-zero. M1 and its replica M1r are diode-connected through az, so V_a
   settles to about VDDA - |V_th| on C_c. At the same time C_s (18 pF) is
   precharged to VDDA with the electrode grounded.
2. Charge share. shr connects C_s to the electrode, so V_F = C_s / (C_s +
   C_x) * VDDA. The reference share of C_sr (27.2 pF) and C_ref (12.8 pF)
   gives V_R in the same way.
3. Amplification. sin steps V_c from VDDA to V_F for T clocks. The step
   reaches M1's gate through C_c, and M1's current charges C_int (7 pF) to
   V_int. M1r feeds the ladder from V_R over the same time, so the taps
   follow the same transistor parameters.
4. Decision. The four comparators strobe V_int against taps T0..T3. code
   takes the comparators' outputs at the end of clock 195.

A larger C_t gives a lower V_F, so a larger step, a larger current and a
higher V_int. The code bits therefore fall one by one as the electrode is
touched. The taps are placed for boundaries at C_t = 0.5, 1.5, 2.5 and 4 pF.

| C_t | 0 pF | 1 pF | 2 pF | 3 pF | 5 pF |
|---|---|---|---|---|---|
| code | 1111 | 1110 | 1100 | 1000 | 0000 |

## Frame and timing

A frame is 200 clocks, c = 0..199. Every phase line is registered and rises
and falls once a frame. dis, rst, vct and rsti wrap over the frame end as one
on-period. T is set by trim. The second header row gives the clocks at trim 8
(T = 85).

```
clock c       0..3  4..187-T  188-T  189-T..190-T  191-T  192-T  193-T..192  193  194  195  196..199
at T = 85     0..3  4..102    103    104..105      106    107    108..192    193  194  195  196..199
dis           ####  ........  .....  ............  .....  .....  ..........  ...  ...  ...  ########
rst           ####  ########  .....  ............  .....  .....  ..........  ...  ...  ...  ########
pre           ####  ########  .....  ............  .....  .....  ..........  ...  ...  ...  ........
vct           ####  ########  #####  ############  #####  .....  ..........  ...  ...  ...  ########
az            ....  ########  #####  ############  .....  .....  ..........  ...  ...  ...  ........
shr           ....  ........  .....  ############  #####  #####  ##########  ...  ...  ...  ........
rsti          ####  ########  #####  ############  #####  #####  ..........  ...  ...  ...  ########
amp           ....  ........  .....  ............  .....  #####  ##########  ...  ...  ...  ........
rep           ....  ........  .....  ............  .....  #####  ##########  ###  ###  ###  ........
sin           ....  ........  .....  ............  .....  .....  ##########  ###  ###  ...  ........
cmp           ....  ........  .....  ............  .....  .....  ..........  ...  ###  ...  ........
```

The order of the edges matters in three places:

- pre and rst open at 188-T, a clock before shr closes, so the precharge
  breaks before the share makes.
- az opens at the end of 190-T, a whole clock before the drain switches (amp,
  rep) close at 192-T. If az and a drain switch conducted together, V_a would
  discharge into the grounded C_int. The channel bench reads 998 ns from az
  opening to the drain switches closing (typical).
- sin stays closed through clocks 193 and 194, after amp and shr have opened,
  so the taps hold still while the comparators decide. The strobe (cmp) is
  high during clock 194 alone, and code takes q at the edge that ends
  clock 195.

## Power-down and wake

While pd is high, every flop of the sequencer is held by its asynchronous
reset or set. rst, vct and rsti are on, so the electrode and C_int are
grounded and V_c is tied to VDDA. Every other switch is off. V_a and V_ar are
tied to VDDA, so M1 and M1r carry no current. The comparators' latches are
set and their tails are off. The bias pin is tied to VDDA and the bias mirror
is parked. code is 1111 and valid is 0. The analog side is also in power-down
while VCCD is absent, because the pd level shifter comes up in the power-down
state.

Hold pd high until VCCD and VDDA are up. The sequencer has no power-on reset:
if VCCD rises with pd low, its flops start in any state, and the first result
registered with valid high can be wrong. This happens if pd is tied low, or
if its driver is low while the microcontroller is in reset.

When pd falls, two flops synchronise the release to clk, eight wake clocks
hold the power-down phases, and frame 1 starts at c = 0 on the tenth rising
edge after pd falls. Releasing pd changes no switch. The result of frame 1
is discarded because frame 1 follows wake and is not guaranteed. code stays
1111 and valid stays 0 until frame 2's result is registered at the end of
its clock 195. From then on code is updated once a frame and valid is 1
until pd rises again.

## Trim

trim[3:0] sets the amplification time T. It must be static, because a change
within a frame can cut or repeat a phase once.

| trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| T (clocks) | 48 | 51 | 55 | 59 | 63 | 68 | 73 | 79 | 85 | 91 | 98 | 106 | 114 | 123 | 133 | 143 |

The trim compensates the process, and chiefly the resistors and capacitors
of the kit, which set the ratio of V_int to the taps. The trim is picked
per process at 27 C and 3.3 V with C_t = 2.5 pF on the electrode (the third
boundary). Take the smallest trim whose ratio r = V_int / V(t2) reaches 1, or
its neighbour below when that neighbour's ratio lies nearer 1 in log. The
amplification time that the process needs is then T_needed = T / r at the
chosen trim. On a part, where V_int and the taps can't be probed, code[2]
changes from 1 to 0 where r passes 1.

scripts/trimmed.py follows this rule in simulation. At the corner's process
but 27 C and 3.3 V (1.8 V logic), it runs one frame of the analog path at
C_t = 2.5 pF for a given trim, reads r, and finds the trim by a binary
search. It then runs the channel at the corner itself with that trim.

| corner | trim picked | T_needed / T at trim 8 | steps left below, above | run | source |
|---|---|---|---|---|---|
| typical | 8 | 1.016 | 8.07, 6.93 | CI run, trimmed | extracted |
| slow | 13 | 1.426 | 12.73, 2.27 | CI run, trimmed | extracted |
| fast | 3 | 0.675 | 2.44, 12.56 | CI run, trimmed | extracted |
| ss, resistors and capacitors low | 2 | | | crossings | extracted |
| ff, resistors and capacitors high | 14 | | | crossings | extracted |

doc/plots/boundaries_trim.png shows the four code boundaries against trim,
from the model with the parameters of its block runs at typical (`make
boundary-plot`). Every boundary moves to a smaller C_t as the trim rises,
because a longer T raises V_int against the taps. At trim 8 the boundaries
lie near their placed values, and the plot shows how far a trim one step off
moves each of them.

## Timed amplification mode

With mode = 1 a timer ends the amplification instead of a count of clocks.
At the start of integration a res_high_po resistor R_t (7.55 MOhm) charges a
MIM capacitor C_tm from VDDA. When the ramp passes 4/5 of VDDA, set by a MIM
divider, a comparator sets a latch on the VDDA side, and the latch opens M1's
drain switch at once. So T = ln(5) * R_t * C_tm. R_t is the same poly as the
ladder and C_tm the same MIM as C_int, so T / (R_j * C_int) is a ratio of
like devices. The ladder's +514 ppm/K then drops out of the decision, and T
does not depend on VDDA or on the clock.

You select the mode with the static pin mode. Change it only while pd is
high: a change from 1 to 0 inside a timed frame lets that frame integrate too
long and report a wrong code with valid high. In the default mode (mode = 0) the timer is held off and the channel
works exactly as described above, apart from a delay of about 1 ns in M1's
drain switch drive.

| pin | direction | domain | function |
|---|---|---|---|
| mode | digital in | VCCD | static: 0 counts T in clocks (default), 1 is the timed mode |

In the timed mode trim[3:0] adds units of C_u = 0.31 pF to C_tm = 16.05 C_u,
so T grows by one unit's share per code:

| trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| T at tt, 27 C (us) | 60.2 | 63.9 | 67.7 | 71.4 | 75.2 | 78.9 | 82.7 | 86.4 | 90.2 | 94.0 | 97.7 | 101.4 | 105.2 | 108.9 | 112.7 | 116.4 |
| start slot S (clocks) | 87 | 92 | 97 | 103 | 108 | 113 | 119 | 124 | 129 | 135 | 140 | 146 | 151 | 156 | 162 | 167 |

The frame is the same as in the default mode with T replaced by the start
slot S: integration starts at clock 193-S and the sequencer's amp line stays
on to the end of clock 192 as a fallback. S is 1.43 times T at the code, so
the longest T of a code (ff with resistors and capacitors high, 85 C, 1.38
times) still ends before the fallback. The sequencer checks each frame's
flag. If the flag comes before two fifths of the slot have passed, or has
not come by the end of clock 192, that frame reports code 1111 with valid
low. The next good frame reports normally. A timer whose flag never comes,
or comes at once, therefore gives no touch code. The check cannot see a
timer that runs short by less than 40% of the slot: a fine comparator stuck
tripped ends T about 6% early at typical, and that frame still reports.

Pick the timed trim as in the default mode, at 27 C and 3.3 V with C_t =
2.5 pF, over the timed table. The steps are finer than the default mode's
(6.2% at code 0 to 3.2% at code 15), so a part's residual after trim is
smaller. Choose the timed mode when the part must keep its code boundaries
over temperature and supply: the ratio of V_int to tap 2 moves about 0.2%
from -40 to 125 C in the timed mode against 9% in the default mode
(ratio_drift, ratio_drift_timed). The timed mode's auto-zero is shorter, so
its residual is a little larger, and the timer adds about 0.7 uW.

## Mutual-capacitance mode

With mut = 1 the tx pin drives a TX electrode that is coupled to the sense
electrode (RX) through C_m. TX rises in clock 1, while rst holds RX at
ground, and falls at the start of clock 190 - T, while shr connects C_s to
RX, so RX receives -C_m VDDA during the share and

    dV = VDDA (C_x0 + C_t + 2 C_m) / (C_s + C_x0 + C_t + C_m)

The taps, the trim and the frame are the default mode's. The sequencer
inverts the comparators' outputs, so code[j] = 1 while C_m is above boundary
j: 1111 is no touch (a large C_m), a finger takes C_m away and the code
towards 0000, and an open TX line reads 0000.

| C_m (C_t = 0) | 0 pF | 0.43 pF | 0.84 pF | 1.23 pF | 1.96 pF | 3 pF |
|---|---|---|---|---|---|---|
| code | 0000 | 0001 | 0011 | 0111 | 1111 | 1111 |

The boundaries lie at C_m = 0.236, 0.662, 1.068 and 1.637 pF at typical
(sim, trimmed_mutual, extracted core), the images of the default mode's 0.5,
1.5, 2.5 and 4 pF. A finger's own capacitance to ground on RX acts against
its loss of C_m: 1 pF of C_t reads like 0.42 pF more C_m (0.409-0.431 over
the corners). Choose the mode for a TX and RX electrode pair with C_m in
0.2-2 pF where a finger removes a large part of C_m, and stay in the default
mode for a single electrode. The TX driver costs 0.29-0.53 uW from VDDA
(sim, tx), and TX is low in power-down and with VCCD absent. At tt, 2.7 V,
85 C the least margin is 11.5 mV, under the 14 mV of the corners, as in the
default mode (signoff/pending). doc/modes.md gives the timing chart, the
fitted equation and the runs.

## Fine quantizer mode

With fine = 1 (and mode = 0) the amplification lasts T_f = ceil(1.0625 T)
clocks and the four comparators decide eight times during it, at ceil(U_k T
/ 64) clocks after sin rises (U = 31, 36, 40, 45, 54, 59, 64, 66), and once
more at clock 194. A fixed mask selects 15 of the decisions, and
level[3:0] is the number of them that found V_int above its tap: 0 below
the first boundary, 15 above the last, monotonic in C_t. code[3:0] then
carries the decisions of the U = 64 strobe, whose boundaries lie within
0.024 pF of the default mode's. With fine = 1 and mode = 1 no result is
given: valid stays low.

| corner (trim) | boundaries 1, 4, 8, 12, 15 (pF, model) | largest level-width error |
|---|---|---|
| typical (8) | 0.367, 1.518, 2.953, 4.568, 5.693 | 21.3% |
| slow (13) | 0.172, 1.292, 2.708, 4.262, 5.443 | 54.0% |
| fast (3) | 0.217, 1.382, 2.837, 4.518, 5.842 | 58.0% |

The model's boundaries come from model_fine (sim); on transistors
(trimmed_fine, extracted core) the levels are right at the middles of levels
0, 3, 6, 9, 12 and 15 at typical and slow, level 15 reads 14 at fast, and
the decisions keep 4.6-23.6 mV, less than the 14 mV that six sigma of
comparator offset asks (both in signoff/pending). The strobes take 5.8-9.5%
of the frame's VDDA energy. Choose the mode where a slider or proximity
reading needs more than five levels and a level may move by one under
offset and temperature; the default mode's code stays on code[3:0]. The
fine mode's auto-zero is 3 to 9 clocks shorter than the default mode's.

## Runs

The figures below name the run that made them:

| run | what was run |
|---|---|
| CI run | `.ci/run` on a clean clone of commit fe25295 (2026-12-23, 8 cores, 30 fixed seeds): `signoff run` on every configuration in signoff/, every bench at every corner |
| crossings | `make crossings` (default mode, commit 7e09694, 2026-12-22) and `make crossings-timed` (2026-12-23; the commits are named under the table) |
| residual | the worst-trim-residual benches (signoff/residual/vastouch_residual.toml), 2026-12-23; the commits are named under the table |
| block runs | `signoff run` of signoff/vt_cmp.toml, signoff/vt_gm.toml and signoff/vt_int.toml |
| sim, noise | `signoff sim signoff/vastouch.toml noise --corner typical`, with and without `--schematic`, on the commit that added benches/noise.sp (2026-12-22) |
| sim on 518fc46, power and powerdown | `signoff sim signoff/vastouch.toml power --corner typical` and `... powerdown --corner fast` on commit 518fc46 (2026-12-24), whose circuits and sequencer are those of the CI run of 0174c4c (that run read the same 10.78 uW) |

All runs use ngspice 45 and the sky130A kit. The source column says what was
simulated:

- **extracted**: vt_gm, vt_int and vt_cmp from their drawn layout (Magic's
  extraction, with wiring capacitance), vt_switches, vt_sw_ls, vt_ladder and
  vt_timer as schematics, and the sequencer co-simulated or, where named, as
  the kit's transistors.
- **schematic**: every block from its SPICE source.
- **model**: the real-number model of the analog path, with its parameters
  from block runs at the corner.

## Results

### Default mode

| figure | limit | value | run | source |
|---|---|---|---|---|
| codes for C_t = 0, 1, 2, 3, 5 pF, typical, frame 2 | 1111 1110 1100 1000 0000 | right; margins 62.0, 49.8, 49.6, 48.0, 102.4 mV | CI run, trimmed | extracted |
| the five codes at slow and fast after trim | right | right; least margin 40.6 mV (slow, 2 pF), 40.8 mV (fast, 0 pF) | CI run, trimmed | extracted |
| least code margin, every corner (row code_margin) | 14 mV (6 x offset sigma) | 40.6 mV | CI run, trimmed | extracted |
| trim picked at 27 C, 3.3 V (T_needed/T_8; steps left below, above) | at least 2 steps inside | typical 8 (1.016; 8.07, 6.93), slow 13 (1.426; 12.73, 2.27), fast 3 (0.675; 2.44, 12.56) | CI run, trimmed | extracted |
| the same room on silicon, C_int less Magic's MIM excess (R3-4) | none | typical 7.50, 7.50; slow 12.16, 2.84; fast 1.87, 13.13 | CI run, trimmed | estimate from extracted |
| second frame after enable, 2 pF | 1100 | 1100 at every corner | CI run, trimmed | extracted |
| five codes at 2.7 V, 85 C, typical process, trim 8 | right | right | CI run, chan | extracted |
| five codes at 125 C (stretch) | right | right at every corner | CI run, trimmed | extracted |
| sigma/mean of V_int over tap 2, 2 pF, 30 seeds | 4% (stretch 2%) | 0.258% | CI run, ratio | extracted |
| V_int over tap 2, 2 pF, trim 8, -40 / 27 / 85 / 125 C (ratio_drift) | none | 0.922, 0.895, 0.865, 0.843: -6.2% from -40 to 85 C | CI run, ratio | extracted |
| average power, typical, C_t = 5 pF | 30 uW | 10.78 uW (by supply, and the VCCD figure's under-read, in Power) | sim on 518fc46, power | extracted, sequencer as transistors |
| sequencer at transistor level against the frame table | 0 clocks in error | 0 of 210 | sim on 518fc46, power | extracted |
| power-down VDDA current (bias pin included), fast | 1 uA | 0.017 uA (the same with the mode pin high) | CI run, powerdown | extracted |
| power-down VCCD leakage, fast (reported) | none | 48.5 nA (48.3 nA with the mode pin high) | sim on 518fc46, powerdown | extracted |
| pd raised in each of the frame's phase states, clock stopped (DR-8) | 1 uA, every switch at its pd level | 0.061 uA at fast; every switch right | CI run, pdphase | extracted |
| VDDA current with VCCD absent, vt_switches alone (DR-8) | 1 uA | 0.0066 uA at fast | CI run, powerup | schematic |
| auto-zero residual, drain currents, shortest az (trim 15), 85 C (R3-1) | 0.5% | 5.9% (slow), 4.1% (fast): **missed, pending** | CI run, azres | extracted |
| taps at the strobe against their final value, fast, trim 0 (DR-13) | 0.2% | 0.020% | CI run, settle | extracted |
| taps from the end of amplification to the strobe (FC-4) | 0.2% | 0.0035% | CI run, chan | extracted |
| comparator, +-3 mV decisions at 0.2/0.7/1.2 V | 0 errors | 0 | CI run, cmp | schematic |
| comparator offset sigma, 0.1-1.2 V, every corner, 30 seeds (stretch) | none | 1.50-2.00 mV | CI run, cmpoff | extracted |
| comparator offset sigma at 2.7 V, 85 C, tt and ff, 0.1-0.4 V (R3-5) | none | 1.69-1.99 mV | CI run, cmpoff | extracted |
| comparator decision, 0.2 mV from its flip | 600 ns | at most 538 ns (slow, 1.2 V) | CI run, cmpoff | extracted |
| level shifters at ss, -40 C, 3.6/1.62 V (DR-9) | all flip within 50 ns | all flip | CI run, lshift | schematic |
| az opens before the drain switches close | 500 ns | 997 ns | CI run, chan | extracted |
| vt_seq routed by the stock OpenROAD flow, slow and fast, 5% derate | 0 violations, slack at least 0 | 0 violations; setup 398.42 ns, hold 0.106 ns (worst of slow and fast) | CI run, flow | routed |
| sequencer benches in both modes and the reset test | 0 failures, 0 unknown | 0, 0 | CI run, logic | RTL; RTL with the model |
| model's V_int against the transistors', 2 pF, same corner and trim | 10% | 0.16% typical, 0.24% slow, 0.06% fast | CI run, model | model against extracted |
| model's code boundaries (stretch), C_t swept 0-6 pF | placed at 0.5, 1.5, 2.5, 4 pF | typical 0.53, 1.54, 2.55, 4.04; slow 0.35, 1.34, 2.32, 3.75; fast 0.37, 1.40, 2.44, 3.99; no bit rises again | CI run, model | model |

### Timed mode

| figure | limit | value | run | source |
|---|---|---|---|---|
| the five codes after the timed trim, typical, slow, fast (codes_timed) | right | right at all three | CI run, trimmed_timed | extracted |
| least code margin over the five codes (code_margin_timed) | 14 mV | typical 44.0, slow 43.4, fast 27.8 mV (all at 0 pF) | CI run, trimmed_timed | extracted |
| timed trim picked at 27 C, 3.3 V (codes of room below, above) | at least 2 | typical 7 (6.58, 8.42), slow 10 (9.02, 5.98), fast 4 (3.79, 11.21) | CI run, trimmed_timed | extracted |
| T at the pick | none | 86.35 us (typical), 118.64 us (slow), 59.85 us (fast) | CI run, trimmed_timed | extracted |
| amp_g edges beyond one rise and fall a frame | 0 | 0 | CI run, trimmed_timed | extracted |
| timer's T against ln(5) R_t C_tm, codes 0, 8, 15, three corners and both crossings | +-0.5% | -0.18 to +0.17%; +0.005% at 125 C | CI run, timer | schematic |
| timer's power over a frame, typical, code 8 | 1 uW | 0.64 uW | CI run, timer | schematic |
| timer's VDDA current at fast: power-down, VCCD absent, idle | 100 nA | 4.8, 4.8, 5.2 nA | CI run, timer | schematic |
| amp_g after amp_h with the mode pin low | 0-5 ns | 0.73-1.01 ns | CI run, timer | schematic |
| V_int over tap 2, 2 pF, timed trim 7, -40 / 27 / 85 / 125 C | none | 0.9217, 0.9220, 0.9232, 0.9229: +0.16% from -40 to 85 C (the default mode: -6.2%) | CI run, ratio_timed | extracted |
| T over temperature at the same trim, -40 / 27 / 85 / 125 C | none | 83.94, 86.41, 89.31, 91.66 us | CI run, ratio_timed | extracted |
| auto-zero residual, timed trim 10 (47 clocks), 85 C | 0.5% | 5.6% (slow), 3.9% (fast): **missed, pending** | CI run, azres_timed | extracted |
| model's V_int against the transistors', 2 pF, timed | 10% | 0.22% typical, 0.25% slow, 0.67% fast | CI run, model_timed | model against extracted |
| timed model's boundaries (stretch) | placed at 0.5, 1.5, 2.5, 4 pF | typical 0.34, 1.38, 2.42, 3.95; slow 0.37, 1.42, 2.45, 3.98; fast 0.22, 1.29, 2.36, 3.96; no bit rises again | CI run, model_timed | model |

## Corners and crossings

The code margin is the least distance of V_int from a deciding tap over the
strobe and the 600 ns after it, so the comparators' kick is included. It is
held against 14 mV, which is six times the largest comparator offset sigma
(2.05 mV) with 14% added for the 30-seed sample. Each condition runs at its
own trim. The offset sigma reads at most 2.0 mV at the three corners and at
2.7 V, 85 C (cmpoff, 30 seeds).

| condition | default mode: trim, least margin (C_t) | timed mode: trim, least margin (C_t), T | runs |
|---|---|---|---|
| typical (tt, 3.3 V, 27 C) | 8, 48.0 mV (3 pF) | 7, 44.0 mV (0 pF), 86.4 us | CI run |
| slow (ss, 2.7 V, -40 C) | 13, 40.6 mV (2 pF) | 10, 43.4 mV (0 pF), 118.6 us | CI run |
| fast (ff, 3.6 V, 85 C) | 3, 40.8 mV (0 pF) | 4, 27.8 mV (0 pF), 59.9 us | CI run |
| tt, 2.7 V, 85 C | 8, 11.0 mV (3 pF), missed | 7, 26.2 mV (0 pF), 89.3 us | crossings |
| ss, res and cap high, 2.7 V, 85 C | 13, 29.6 mV (3 pF) | 10, 14.8 mV (0 pF), 126.2 us | crossings |
| ff, res and cap low, 2.7 V, 85 C | 3, 20.9 mV (1 pF) | 4, 26.1 mV (0 pF), 59.9 us | crossings |
| ff, res and cap low, 3.6 V, -40 C, VCCD 1.62 V | 3, 17.0 mV (2 pF) | 4, 42.8 mV (0 pF), 56.3 us | crossings |
| ss, res and cap low, 2.7 V, -40 C | 2, 22.4 mV (2 pF) | 4, 32.8 mV (0 pF), 52.7 us | crossings |
| ff, res and cap high, 3.6 V, 85 C | 14, 38.1 mV (0 pF) | 9, 50.8 mV (0 pF), 129.6 us | crossings |
| worst residual +4.03% / +3.22%, typical | 36.4 mV (2 pF) | 34.0 mV (0 pF) | residual |
| worst residual -3.87% / -3.12%, typical | 32.0 mV (3 pF) | 46.8 mV (2 pF), 0-2 pF run | residual |
| worst residual +4.03% / +3.22%, tt, 2.7 V, 85 C | 29.4 mV (1 pF) | 20.4 mV (0 pF), 0-3 pF run | residual |
| worst residual -3.87% / -3.12%, tt, 2.7 V, 85 C | 2.25 mV (3 pF), missed | 25.7 mV (2 pF), 0-2 pF run | residual |

Every code at every point above was right, and every timed frame passed its
window check. The runs behind the rows:

- Default-mode crossings: `make crossings` on commit 7e09694 (2026-12-22),
  one C_t a run. The default mode's circuits have changed since only by
  amp_g, the gate that now drives M1's drain switch (about 1 ns later).
- Timed-mode crossings: `make crossings-timed`, sims of 2026-12-23 on the
  released circuits (the two passives crossings on commit fe25295, the other
  four on 1cfbbc6, whose circuits are the same).
- Residual: the default mode from per-C_t runs of `trimmed.py --residual` on
  commit 6d8ac79 (2026-12-23, amp_g not yet in the channel); the timed mode
  from the residual benches on commit 11e7fcf, whose runs were stopped after
  three to five of the five C_t. A whole `make residual` on the released
  circuits was not run.
- Hot low-supply conditions keep VCCD at 1.62 V at the crossings and 1.8 V
  in the residual configuration, as the row codes_hot_low does.

In the default mode the crossing at tt, 2.7 V and 85 C keeps only 11.0 mV
of margin, and a part at the worst trim residual there keeps 2.25 mV, so you
should expect less than six offset sigmas of margin at 1-3 pF when a part
runs hot at the low end of the VDDA range. The timed mode keeps at least
14.8 mV at every condition run.

## Code boundaries

The model sweeps C_t from 0 to 6 pF in 0.02 pF steps, one frame a point,
under the sequencer at the trim that the trimmed bench picks for the process.

| figure | typical | slow | fast | run | source |
|---|---|---|---|---|---|
| trim | 8 | 13 | 3 | sim, model | model |
| boundaries, placed at 0.5, 1.5, 2.5, 4 pF | 0.53, 1.54, 2.55, 4.04 pF | 0.35, 1.34, 2.32, 3.75 pF | 0.37, 1.40, 2.44, 3.99 pF | sim, model | model |
| code bits that rise again over the sweep | 0 | 0 | 0 | sim, model | model |
| V_int at 2 pF, model and transistors | 0.5871, 0.5860 V | 0.6209, 0.6193 V | 0.5299, 0.5294 V | sim, model | model, against extracted |
| taps, model against transistors | -0.48% | +0.11% | -0.80% | sim, model | model, against extracted |

## Power

| supply | average power, typical, C_t = 5 pF | run | source |
|---|---|---|---|
| VDDA | 5.92 uW | sim on 518fc46, power | extracted, sequencer as transistors |
| bias pin (1 uA) | 3.23 uW | sim on 518fc46, power | extracted, sequencer as transistors |
| VCCD | 1.63 uW | sim on 518fc46, power | the 529-cell sequencer as the kit's cell netlists, without their layout capacitance (below) |
| total | 10.78 uW | sim on 518fc46, power | extracted, sequencer as transistors |

The power bench averages frame 1 after wake with the whole macro simulated,
the sequencer as the kit's transistors (the frame table right on all 210
clocks). The VCCD row under-reads silicon: the kit's plain SPICE netlists of
the cells carry no layout or wiring capacitance, and the kit's tt Liberty
gives each flop's clock pin about 0.041 pJ a clock, 2.6 uW at 1 MHz for the
65 flops, more than the whole row. The 30 uW limit leaves 19 uW above the
total. The bias costs 1 uA from your source and 1 uA from VDDA all the time.
The comparator tails draw 2 uA each, only during the strobe.

| power-down figure | value | run | source |
|---|---|---|---|
| VDDA current, bias pin included, fast | 0.017 uA (the same with the mode pin high) | CI run, powerdown | extracted |
| VCCD leakage, fast | 48.5 nA (48.3 nA with the mode pin high) | sim on 518fc46, powerdown | extracted |
| VDDA current with pd raised in any phase state, clock stopped, fast | 0.061 uA | CI run, pdphase | extracted |
| VDDA current with VCCD absent, fast, vt_switches alone | 0.0066 uA | CI run, powerup | schematic |

## Noise

The noise was estimated with ngspice's `.noise`, not with a periodic noise
analysis, which ngspice does not have. benches/noise.sp runs one frame of the
analog path at trim 8 (T = 85 us) and C_t = 2 pF, and reads V_a and V_int in
the middle of the amplification. A copy of M1 (three 0.42/20 um pMOS in
series, as in vt_gm) then has its gate held at that V_a and its drain at that
V_int, and `.noise` gives its drain current noise density S_i from 1 Hz to
3 MHz. The noise on V_int is the integral of S_i over frequency, weighted by
the integrator's transfer sin(pi f T) / (pi f C_int), with C_int = 7.62 pF
(vt_int with the comparators' inputs on it, from the model's block run at
typical). For white noise this equals sqrt(S_i * T / 2) / C_int, which the
bench evaluates at the density at 100 kHz, above the flicker corner and
below the density's rise of about 7% towards 1 MHz. The flicker term is what
the whole integral holds above that white term, so it also takes in that
rise, which the integrator's weighting makes negligible.

| figure | extracted | schematic | run |
|---|---|---|---|
| M1's drain current at the point | 52.9 nA | 57.1 nA | sim, noise |
| V_a, V_int at the point | 1.671 V, 0.306 V | 1.642 V, 0.345 V | sim, noise |
| S_i at 1 Hz, 1 kHz, 100 kHz, 1 MHz | 330, 44.2, 41.4, 44.3 fA/sqrt(Hz) | 349, 45.2, 42.1, 44.9 fA/sqrt(Hz) | sim, noise |
| V_int rms, white (channel thermal) noise at the 100 kHz density | 35.4 uV | 36.1 uV | sim, noise |
| V_int rms, the rest of the integral, mostly flicker noise | 13.8 uV | 14.6 uV | sim, noise |
| V_int rms, both | 38.0 uV | 38.9 uV | sim, noise |

The extracted column has vt_gm and vt_int from their layout, the copy of M1
as its schematic, and vt_switches and vt_ladder as schematics. The estimate
includes the thermal and flicker noise of M1's channel at the amplification's
operating point. Flicker noise is integrated from 1 Hz with no credit for the
auto-zero, which removes the part that changes slowly against a frame, so
that term is an upper bound. The estimate leaves out the noise sampled on
C_c when az opens, the reset noise of C_int, the drain switch, the replica
and ladder noise on the taps, and the comparators' own noise.

At 38 uV rms, six sigmas of this noise are 0.23 mV, which is under 2% of the
14 mV code margin row. The noise is also about one fiftieth of the 2 mV
comparator offset sigma, so it does not change the margin figures above.

## Area

| block | area | run | source |
|---|---|---|---|
| vt_int | 4,023 um2 | block runs | extracted |
| vt_gm | 9,610 um2 | block runs | extracted |
| vt_cmp (44.84 x 53.22 um) | 2,386 um2 | block runs | extracted |
| vt_seq, synthesised (161 cells) | 1,693 um2 | make flow, flow bench | synthesised netlist |
| vt_seq, routed (194 cells) | 2,073 um2 | make flow, flow bench | routed by the OpenROAD flow |

vt_int, vt_gm and vt_cmp are drawn, and DRC and LVS are clean for each (block
runs). vt_switches and vt_ladder are not drawn yet, so they have no area
figure. The routed vt_seq adds buffers, a clock tree and hold repair. It has
no route DRC or antenna violations, and its setup slack is 398.13 ns (slow)
and 399.43 ns (fast), and its hold slack 0.583 ns (slow) and 0.109 ns (fast),
with 5% derate (make flow, flow bench).

## Views

| view | files | made by |
|---|---|---|
| SPICE of every block | spice/vt_switches.spice, spice/vt_sw_ls.spice, spice/vt_gm.spice, spice/vt_int.spice, spice/vt_ladder.spice, spice/vt_cmp.spice, spice/vt_timer.spice, and the top levels in spice/vastouch.spice | hand-written |
| GDS of the drawn blocks | build/vt_int.gds, build/vt_gm.gds, build/vt_cmp.gds | `make layout`, Magic running layout/vt_int.tcl, layout/vt_gm.tcl and layout/vt_cmp.tcl with the kit's device generators |
| RTL of the sequencer | rtl/vt_seq.sv | hand-written |
| synthesised netlist | build/vt_seq_gl.v (sky130_fd_sc_hd) and its transistor netlist build/vt_seq.spice | `make`, Yosys with flow/synth.ys, then scripts/yosys2spice.py |
| real-number model, both modes | model/vastouch_model.sv and its bench model/tb_model.sv | hand-written, parameters from scripts/model.py (`--timed` for the timed mode) |
| OpenROAD flow | flow/run.sh, flow/config.mk, flow/vt_seq.sdc | `make flow` with the stock flow under $FLOW_HOME |

The GDS and the netlists are built, not shipped in the repository. The
logic bench runs the sequencer's benches in both modes (tests/rtl/tb_vt_seq.sv,
tb_vt_seq_timed.sv, tb_vt_seq_model.sv with the model around the sequencer,
and the reset test tb_vt_seq_reset.sv), with 0 failures and 0 unknown
outputs (logic bench, RTL).

## Open items

The whole list is signoff/pending, which CI prints. In short:

- Default mode: at the 2.7 V, 85 C crossing (tt process, trim 8) the code
  margin at 3 pF is 11.0 mV against 14 mV, and a part at the worst trim
  residual there keeps a few millivolts. Every code there is right. The
  cause is the +514 ppm/K of the res_high_po ladder. The timed mode removes
  it and keeps at least 14 mV at every crossing.
- The auto-zero leaves 2-6% of the amplification current flowing in M1 and
  the replica at 85 C in both modes, against DR-2's 0.5%. It ends in weak
  inversion, and the frame holds no auto-zero ten times as long.
- Magic's extraction adds 35.8 fF across a bare 20 x 20 um kit MIM (4.4%),
  so silicon's V_int sits about 4% above every extracted figure.
- vt_switches, vt_sw_ls, vt_ladder and vt_timer are simulated as schematics
  because they are not drawn. The timer has no mismatch run of its fine
  comparator and divider.
- The noise terms listed under Noise as left out were not run.

## Plots

The plots are made by scripts/plots.py. `make demo` writes them under
build/plots.

| plot | what it shows | run | source |
|---|---|---|---|
| doc/plots/codes_typical.png | V_int of frame 2 and the four taps against C_t, with the codes | CI run, chan at typical | extracted |
| doc/plots/frame_typical.png | frame 2 at 2 pF in time, V_int against the taps and the phase lines | CI run, chan at typical | extracted |
| doc/plots/codes_corners.png | V_int of frame 2 and the four taps against C_t at typical, slow and fast, each at its own trim | CI run, trimmed (`make corner-plots`) | extracted |
| doc/plots/boundaries_trim.png | the four code boundaries against trim | the model with the parameters of its block runs at typical (`make boundary-plot`) | model |
| doc/plots/vt_int_layout.png | the drawn integrator, whole and around its reset switch | `make layout-png`, scripts/layout_png.py | layout |
| doc/plots/vt_gm_layout.png | the drawn transconductor | `make layout-png` | layout |
| doc/plots/vt_cmp_layout.png | the drawn comparator | `make layout-png` | layout |
