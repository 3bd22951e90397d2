# vastouch_readout datasheet

Self-capacitance touch-sense channel, SKY130, hard macro. One electrode in, a
4-bit thermometer code out every 200 us. The core that carries the signal's
charge (vt_gm, vt_int, vt_cmp) is drawn, and the channel's benches simulate it
extracted; vt_switches and vt_ladder are simulated as schematics. Every figure
below says the run that made it, and none comes from the model yet.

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

The table of figures, each with its run and its source (schematic or
extracted), is the README's Results section; it comes from the sign-off run
of commit 7e09694 and `make crossings` on the same design. In short, at
typical, slow and fast the five codes are right with at least 40.6 mV of
margin against the 14 mV of six comparator-offset sigmas; at the six
crossings they are right too, but tt, 2.7 V, 85 C keeps 11.0 mV at 3 pF
(pending); power is 9.94 uW at typical and the power-down current 0.012 uA
at fast (extracted core throughout).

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
res_high_po per sqrt(um2); so the simulated 0.23% spread is optimistic. A hand
estimate for beta: if the 12 um2 M1 had 1% sigma of beta per device against
the mean of eight replica units, V_int/tap would spread by about 1.1%; this is
an estimate, not a run.

Comparator offset: the cmpoff bench drives one comparator as the channel does,
from the floating C_int and from tap t3 behind the ladder, with the other
three comparators on V_int and their own taps, and finds by binary search the
V_int - tap at which q flips, read just before the strobe. The comparator
holds its pair's gates with two switches that open as the strobe starts, so
the pair decides on the sampled inputs and its charge does not reach V_int or
the tap. Its tail carries 2 uA, only while it decides. The offset sigma is
1.50-2.00 mV at every corner and at common modes of 0.1-1.2 V, and
1.53-1.67 mV at 1.5 and 1.8 V (typical and fast), from 30 seeds; the mean
stays within 0.67 mV, the differential kick before the decision within
0.07 mV, and a decision 0.2 mV from the flip takes at most 538 ns (sign-off
run, cmpoff rows, extracted). On the schematic the sigma reaches 2.05 mV
(sim, cmpoff). A 30-seed sigma read about 14% below a 300-seed one on the
earlier comparator, so the code-margin rows ask for 14 mV, six times 2.05 mV
with that allowance.

Noise: not run. ngspice has no periodic noise analysis; a noise figure for
this clocked circuit will be an estimate from .noise, and say so.

## Plots

The plots are made by scripts/plots.py (`make demo` writes them under
build/plots); the committed codes and frame plots come from the chan runs of
the sign-off run of commit 7e09694 (typical, extracted core).

- doc/plots/codes_typical.png: V_int of frame 2 and the four taps against C_t,
  with the codes (chan at typical, extracted core).
- doc/plots/frame_typical.png: frame 2 at 2 pF in time, V_int against the taps
  and the phase lines (chan at typical, extracted core).
- doc/plots/codes_corners.png: V_int of frame 2 and the four taps against C_t
  at typical, slow and fast, each at its own trim (trimmed runs of the same
  sign-off run, extracted core; `make corner-plots`).
- doc/plots/boundaries_trim.png: the four code boundaries against trim, from
  the model with the parameters of its block runs at typical (`make
  boundary-plot`).
- doc/plots/vt_int_layout.png: the drawn integrator, whole and around its
  reset switch (`make layout-png`, scripts/layout_png.py).
- doc/plots/vt_gm_layout.png and doc/plots/vt_cmp_layout.png: the drawn
  transconductor and comparator (`make layout-png`).
