# vastouch_readout datasheet

Self-capacitance touch-sense channel, SKY130, hard macro. One electrode in, a
4-bit thermometer code out every 200 us. The channel is simulated on the
schematic. Of its core only the integrator (vt_int) is drawn so far, and it is
judged on its own. Every figure below says the run that made it, and none
comes from the model yet.

Run names: **CI run** is `.ci/run` on a clean clone of 2026-12-22, whose
`signoff run signoff/vastouch.toml` runs every bench at every corner with 30
fixed seeds; **sim** is one `signoff sim` of a bench; **scratch** a deck
written for the question.

## Default conditions

| condition | value |
|---|---|
| VDDA | 3.3 V (2.7-3.6 V) |
| VCCD | 1.8 V (1.62-1.98 V) |
| temperature | 27 C (-40..85 C) |
| process | tt; corners ss with res and cap high, ff with res and cap low |
| clock | 1 MHz, 3 ns edges through 1 kOhm |
| bias | 1 uA into ibias from a cascoded kit pMOS mirror on VDDA |
| electrode | 20 kOhm / 5 pF line in ten sections, C_t at the far end, no pad |
| trim | 8 (T = 85 clocks) at typical; picked per process at 27 C, 3.3 V |

## Pins

| pin | type | range | function |
|---|---|---|---|
| vdda | supply | 2.7-3.6 V | analog supply |
| vccd | supply | 1.62-1.98 V | logic supply |
| vss | ground | 0 | the one ground (substrate) |
| sense | analog in/out | 0..VDDA | electrode; grounded in reset and in power-down |
| ibias | analog in | about 1 V at 1 uA | bias current in; tied to VDDA inside in power-down |
| clk | digital in | VCCD | 1 MHz; 200 clocks a frame |
| pd | digital in | VCCD | 1 = power-down, asynchronous; also the state while VCCD is absent |
| trim[3:0] | digital in | VCCD | static; T = 48, 51, 55, 59, 63, 68, 73, 79, 85, 91, 98, 106, 114, 123, 133, 143 clocks |
| code[3:0] | digital out | VCCD | code[j] = 1 while V_int < tap j; 1111 no touch, 0000 full touch |
| valid | digital out | VCCD | 0 from pd until frame 2's result, then 1 |

## Function

Each frame: auto-zero of M1 and its replica M1r (V_a to VDDA - |Vth| - d on
C_c), precharge of C_s (18 pF) to VDDA with the electrode grounded, charge
share (V_F = C_s/(C_s + C_x) VDDA), amplification for T clocks (V_c steps from
VDDA to V_F, M1's current charges C_int = 7 pF), then the four comparators
strobe V_int against the ladder taps, which M1r (8 units, sampling the
reference share of C_sr = 27.2 pF and C_ref = 12.8 pF) feeds. Code and valid are
registered at the end of clock 195. The replica's input switch (sin) stays
closed through the strobe, so the taps hold still while the comparators
decide. After pd falls: two clocks of
synchroniser, eight of wake, then frame 1; frame 1's result is discarded.

## Figures

**Stale table:** the figures table below comes from the CI run of commit
6db92e4. That run was made before the size and trim-table change CH-2 and
before vt_gm was drawn, so it does not describe the design as it stands.
Figures for the current design, from sim runs of 2026-12-22 with vt_gm and
vt_int extracted, the second comparator as a schematic and the ladder placed
for it: the five codes right at typical (trim 8), slow (trim 13) and fast
(trim 3), least margins 51.2, 38.2 and 39.6 mV, trim room 2.32 steps at slow
and 2.37 at fast (trimmed); comparator offset sigma 1.64-1.87 mV (cmpoff, 30
seeds). Before the second comparator: power 9.89 uW (power), ratio_spread
0.230% (ratio, 30 seeds), the six crossings right with 10.2 mV least (make
crossings). The CI run of this design replaces this table.

| figure | limit | value | run | source |
|---|---|---|---|---|
| codes for C_t = 0, 1, 2, 3, 5 pF, typical | 1111 1110 1100 1000 0000 | all five right; margins 70.5, 59.5, 66.9, 70.9, 175.0 mV | CI run, chan | schematic |
| the five codes at slow and fast after trim | right | all right; least margin 40.3 mV (fast, 1 pF) | CI run, trimmed | schematic |
| trim picked (27 C, 3.3 V) | codes 1..14 wanted | typical 8, slow 15, fast 0; slow needs 0.11 steps beyond the table's end | CI run, trimmed | schematic |
| second frame after enable, 2 pF | 1100 | 1100 at all three corners | CI run, trimmed | schematic |
| five codes at 2.7 V, 85 C, typical | right | all right; least margin 5.2 mV (1 pF, V_int 0.135 V) | CI run, chan | schematic |
| five codes at 125 C (stretch) | right | all right at all three corners; least margin 4.9 mV (slow, 3 pF) | CI run, trimmed | schematic |
| sigma/mean of V_int / tap 2, 2 pF, 30 seeds | 4% (stretch 2%) | 0.153% | CI run, ratio | schematic; see the note on mismatch |
| average power, typical, C_t = 5 pF | 30 uW | 10.2 uW | CI run, power | schematic, logic as transistors |
| from VDDA (switches, M1 and M1r, ladder, comparators, bias mirror) | | 6.15 uW | CI run, power | schematic |
| from the bias pin's source (1 uA at VDDA) | | 3.23 uW | CI run, power | schematic |
| from VCCD (sequencer, level shifters' input side) | | 0.82 uW | CI run, power | schematic |
| power-down VDDA current, fast (bias pin included) | 1 uA | 0.011 uA | CI run, powerdown | schematic |
| power-down VCCD leakage, fast | reported | 18 nA | CI run, powerdown | schematic |
| pd raised in every phase, phase lines frozen, worst VDDA current | 1 uA | 0.015 uA (fast); every switch at its power-down level | CI run, pdphase | schematic |
| power-up with VCCD absent, VDDA current | 1 uA | 0.007 uA (fast) | CI run, powerup | schematic |
| auto-zero residual, shortest az, 85 C | 0.5% | 0.032% (slow), 0.019% (fast) | CI run, azres | schematic |
| taps at the strobe against final, fast, trim 0 | 0.2% | 0.42% | CI run, settle | schematic |
| taps from the end of amplification to the strobe, typical | 0.2% | 0.006% | CI run, chan | schematic |
| comparator, +-3 mV decisions at 0.2-1.2 V | 0 errors | 0 | CI run, cmp | schematic |
| comparator offset sigma, 0.1-1.2 V, every corner, 30 seeds (stretch) | none yet | 4.36-4.59 mV; mean 0.25-1.65 mV | CI run, cmpoff | schematic |
| comparator offset sigma, typical, 0.1 V, 300 seeds | none | 5.15 mV; mean 0.23 mV | sim, cmpoff, `--samples 300` (first version of the deck) | schematic |
| comparator kick up to the decision, V_int less tap, every corner (stretch) | none yet | -0.77 to -2.50 mV | CI run, cmpoff | schematic |
| taps less V_int across the strobe, 500 ns after it (t0, t3) | | -0.14 mV, -0.57 mV | CI run, ratio | schematic |
| level shifters at ss, -40 C, 3.6/1.62 V | flip within 50 ns | all flip, 4.4 ns | CI run, lshift | schematic |
| vt_int layout: area; DRC; LVS | clean | 60.9 x 66.1 um (4,023 um2); clean; match | CI run, signoff/vt_int.toml | extracted |
| C_int with its reset switch and wiring, typical / slow / fast | 5.9-8.5 pF | 7.30 / 8.13 / 6.52 pF (schematic 7.00 / 7.83 / 6.21) | CI run, signoff/vt_int.toml | extracted |

Power: the power bench runs the whole macro with the sequencer as the kit's
transistors and averages frame 1 after wake, the bias pin's 1 uA included.
Its clock has the fine edges of the transistor-level benches, and the
bench checks the sequencer's count and phase lines on every clock, so a
wrongly simulated flop fails the run (row power_frame_table). It runs at
reltol 1e-3 in about 15 minutes on one core. A scratch run at the project's
1e-4 (only the rising edge drawn fine) read 10.22 uW, VCCD 0.84 uW, and took
24 minutes.

Mismatch: the kit models only threshold mismatch for the 5 V pMOS
(12 mV*um), which the auto-zero removes, and 2.7% of MIM and 2% of
res_high_po per sqrt(um2); so the simulated 0.15% spread is optimistic. A hand
estimate for beta: if the 12 um2 M1 had 1% sigma of beta per device against
the mean of eight replica units, V_int/tap would spread by about 1.1%; this is
an estimate, not a run.

Comparator offset: the cmpoff bench drives one comparator as the channel does,
from the floating C_int and from tap t3 behind the ladder, with the other
three comparators on V_int and their own taps, and finds by binary search the
V_int - tap at which q flips, read just before the strobe. The comparator
holds its pair's gates with two switches that open as the strobe starts, so
the pair decides on the sampled inputs and its charge does not reach V_int or
the tap. The offset sigma is 1.64-1.87 mV at every corner and at common modes
of 0.1-1.2 V, and 1.67-1.81 mV at 1.5 and 1.8 V (typical and fast), from 30
seeds; the mean stays within 0.40 mV, the kick before the decision is
0.05-0.17 mV and every decision takes under 320 ns (cmpoff rows, run of
2026-12-22, schematic). A 30-seed sigma read about 14% below a 300-seed one
on the earlier comparator, so the code-margin row asks for 13 mV, six times
1.87 mV with that allowance.

Noise: not run. ngspice has no periodic noise analysis; a noise figure for
this clocked circuit will be an estimate from .noise, and say so.

## Plots

The plots are made by scripts/plots.py (`make demo` writes them under
build/plots); the committed ones come from the chan runs of the CI run.

- doc/plots/codes_typical.png: V_int of frame 2 and the four taps against C_t,
  with the codes (chan at typical, schematic).
- doc/plots/frame_typical.png: frame 2 at 2 pF in time, V_int against the taps
  and the phase lines (chan at typical, schematic).
- doc/plots/vt_int_layout.png: the drawn integrator, whole and around its
  reset switch (`make layout-png`, scripts/layout_png.py).
- doc/plots/vt_gm_layout.png and doc/plots/vt_cmp_layout.png: the drawn
  transconductor and comparator (`make layout-png`).
