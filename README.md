# vastouch_readout

vastouch_readout is a self-capacitance touch-sense channel for the 3.3 V analog
domain of a microcontroller: one electrode in, a 4-bit thermometer code out
every 200 us (5 kHz frames), within 30 uW, with power-down and a defined
wake-up. It is a SKY130 hard macro built on a threshold-voltage auto-zeroed
pMOS transconductor whose replica feeds the comparators' reference ladder, so
V_th and mobility cancel between signal and reference.

```
 bench line          vt_switches                 vt_gm                            vt_int
 20k/5pF, C_t   +------------------+      C_c           V_a                 +--------+
 SENSE ---------| rst_e  C_s (pre) |--V_F--sin---||--+--|< M1  --amp-----> V_int    |--+
                |                  |             (dis, az, V_c tie)        | C_int  |  |
                | C_ref(rst) C_sr  |--V_R--sin---||--+--|< M1r --rep----+  | rsti   |  |
                | shr, pre         |      C_c'=8*C_c  V_ar  (8 x M1)    |  +--------+  |
                | level shifters   |                          vt_ladder: T0..T3, C_int/4 each
                +------------------+                                    |              |
       phases ^                                        4 x vt_cmp (V_int against T_j) -> q[3:0]
 vt_seq (sky130_fd_sc_hd): clk, pd, trim[3:0] -> phases;   q[3:0] -> code[3:0], valid
```

## Results

"Sign-off run" is `signoff run signoff/vastouch.toml` on commit 7e09694
(2026-12-22, 8 cores, 30 fixed seeds): it ran every bench at every corner,
and CI repeats it on every clone. "CI run" is `.ci/run` on a clean clone of
commit 6f8e23b, whose circuits are those of 7e09694. "Crossings" is `make crossings` on the same
design (sim, 2026-12-22); "block runs" are `signoff run` of
signoff/vt_cmp.toml, vt_gm.toml and vt_int.toml; "sim, model" is
`signoff sim signoff/vastouch.toml model` at each corner, on the commit that
added the model. ngspice 45, sky130A.

Source: **extracted** means that vt_gm, vt_int and vt_cmp are simulated from
their drawn layout (Magic's extraction, with wiring capacitance), while
vt_switches and vt_ladder stay schematics and the sequencer is co-simulated
(as the kit's transistors in the power bench). **schematic** means every
block from its SPICE source. The model's figures compare it with the
extracted core at the same corner and trim. The
corners are typical (tt, 3.3/1.8 V, 27 C), slow (ss, 2.7/1.62 V, -40 C, res
and cap high) and fast (ff, 3.6/1.98 V, 85 C, res and cap low).

| figure | limit | value | run | source |
|---|---|---|---|---|
| codes for C_t = 0, 1, 2, 3, 5 pF, typical, frame 2 | 1111 1110 1100 1000 0000 | right; margins 62.2, 49.7, 49.4, 47.9, 102.3 mV | sign-off run, chan | extracted |
| the five codes at slow and fast after trim | right | right; least margin 40.6 mV (slow, 2 pF), 41.0 mV (fast, 0 pF) | sign-off run, trimmed | extracted |
| least code margin, every corner (row code_margin) | 14 mV (6 x offset sigma) | 40.6 mV | sign-off run, trimmed | extracted |
| trim picked at 27 C, 3.3 V (T_needed/T_8; steps left below, above) | at least 2 steps inside | typical 8 (1.016; 8.08, 6.92), slow 13 (1.427; 12.73, 2.27), fast 3 (0.675; 2.44, 12.56) | sign-off run, trimmed | extracted |
| second frame after enable, 2 pF | 1100 | 1100 at every corner | sign-off run, trimmed | extracted |
| five codes at 2.7 V, 85 C, typical process, trim 8 | right | right; least margin 11.1 mV (3 pF) | sign-off run, chan | extracted |
| five codes at the six crossings | right | right at all six | crossings | extracted |
| least margin at the crossings (code_margin_crossings) | 14 mV | 11.0 mV at tt, 2.7 V, 85 C (3 pF): **missed, pending**; cold_split_ff 17.0, hot_low_ff 20.9, ss_passives_low 22.4, hot_low_ss 29.6, ff_passives_high 38.1 | crossings | extracted |
| five codes at 125 C (stretch) | right | right at every corner; least margin 3.9 mV (typical, 3 pF) | sign-off run, trimmed | extracted |
| sigma/mean of V_int over tap 2, 2 pF, 30 seeds | 4% (stretch 2%) | 0.230% (mean 0.892) extracted; 0.279% (mean 0.926) schematic; a hand estimate with beta mismatch gives about 1.1% | sign-off run, ratio; sim, ratio --schematic | extracted; schematic |
| average power, typical, C_t = 5 pF | 30 uW | 9.94 uW: VDDA 5.92, bias pin 3.23, VCCD 0.79 | sign-off run, power | extracted, sequencer as transistors |
| sequencer at transistor level against the frame table | 0 clocks in error | 0 of 210 | sign-off run, power | extracted |
| power-down VDDA current (bias pin included), fast | 1 uA | 0.012 uA | sign-off run, powerdown | extracted |
| power-down VCCD leakage, fast (reported) | none | 17.5 nA | sign-off run, powerdown | extracted |
| pd raised in each of the frame's phase states, clock stopped (DR-8) | 1 uA, every switch at its pd level | 0.057 uA at fast; every switch right | sign-off run, pdphase | extracted |
| VDDA current with VCCD absent (DR-8) | 1 uA | 0.007 uA at fast | sign-off run, powerup | extracted |
| auto-zero residual at the end of the shortest az, 85 C (DR-2) | 0.5% | +0.044% (fast); -0.36% (slow: the current has turned, within 0.5% in size) | sign-off run, azres | extracted |
| taps at the strobe against their final value, fast, trim 0 (DR-13) | 0.2% | 0.020% | sign-off run, settle | extracted |
| taps from the end of amplification to the strobe (FC-4) | 0.2% | 0.003% | sign-off run, chan | extracted |
| comparator, +-3 mV decisions at 0.2/0.7/1.2 V | 0 errors | 0 | sign-off run, cmp | schematic |
| comparator offset sigma, 0.1-1.2 V, every corner, 30 seeds (stretch) | none | 1.50-2.00 mV; mean -0.67 to +0.52 mV | sign-off run, cmpoff | extracted |
| comparator offset sigma at 1.5 and 1.8 V, typical and fast | none | 1.53-1.67 mV | sign-off run, cmpoff | extracted |
| comparator decision, 0.2 mV from its flip | 600 ns | 538 ns (slow, 1.2 V); 364 ns at 1.8 V (typical) | sign-off run, cmpoff | extracted |
| V_int less tap, kick up to the decision | none | -0.07 to +0.01 mV | sign-off run, cmpoff | extracted |
| level shifters at ss, -40 C, 3.6/1.62 V (DR-9) | all flip within 50 ns | all flip | sign-off run, lshift | extracted |
| az opens before the drain switches close | 500 ns | 998 ns | sign-off run, chan | extracted |
| vt_int: area; DRC; LVS; wiring | clean | 4,023 um2; clean; match; 308 fF | block runs | extracted |
| C_int, typical / slow / fast | 5.9-8.5 pF | 7.30 / 8.13 / 6.51 pF | block runs, vt_int | extracted |
| vt_gm: area; DRC; LVS; wiring | clean | 9,610 um2; clean; match; 1,188 fF | block runs | extracted |
| replica over main current, three corners | 7.8-8.2 | 8.003-8.006 | block runs, vt_gm | extracted |
| vt_cmp: area; DRC; LVS; wiring | clean | 2,386 um2; clean; match; 361 fF | block runs | extracted |
| comparator flip, no mismatch, three corners | -1 to +2 mV | +0.70 to +1.29 mV | block runs, vt_cmp | extracted |
| vt_seq routed by the stock OpenROAD flow, slow and fast, 5% derate | 0 violations, slack at least 0 | 0 route DRC and antenna violations; setup 398.13 ns (slow), 399.43 ns (fast); hold 0.583 ns (slow), 0.109 ns (fast) | CI run, flow | routed |
| vt_seq cells and area, synthesised and routed | none | 161 cells, 1,693 um2; 194 cells, 2,073 um2 (buffers, clock tree and hold repair added) | CI run, flow | routed |
| sequencer bench: frame table at every trim, pd in every phase with the clock running and stopped, code and valid around wake, trim changed between frames; and vt_seq around the model at typical (codes for 0-5 pF, code and valid around wake and pd, trims 7-9) | 0 failures | 0 failures in 96,482 and 51 checks | CI run, logic (tests/rtl/tb_vt_seq.sv, tb_vt_seq_model.sv) | RTL; RTL with the model |
| reset test: outputs X or Z after pd | 0 | 0 in 325 checks | CI run, logic (tests/rtl/tb_vt_seq_reset.sv) | RTL |
| model's V_int against the transistors', 2 pF, same corner and trim | 10% | 0.18% typical, 0.26% slow, 0.09% fast | CI run, model | model against extracted |
| model's code boundaries, C_t swept 0-6 pF in 0.02 pF steps (stretch) | placed at 0.5, 1.5, 2.5, 4 pF | typical 0.53, 1.54, 2.55, 4.04; slow 0.35, 1.34, 2.32, 3.75; fast 0.37, 1.40, 2.44, 3.99; no code bit rises again | CI run, model | model |
| model at the six crossings (make model-crossings) | 10% | V_int within 0.09-0.53%; boundaries from 0.14, 1.11, 2.07, 3.51 pF (ff, 3.6 V, -40 C) to 0.69, 1.73, 2.77, 4.30 pF (tt, 2.7 V, 85 C); no code bit rises again | sim, model, crossings configuration | model against extracted |
| model's boundaries under 300 draws of comparator offset (2.05 mV sigma), typical, trim 8 (make model-draws) | none | sigma 0.017-0.019 pF at each boundary, spread 0.48-0.58, 1.49-1.59, 2.50-2.60, 4.00-4.09 pF | scratch run of make model-draws, seed 1 | model |
| model's boundaries at typical against their placement (own rows) | within 0.15 pF | 0.525, 1.542, 2.551, 4.044 pF | CI run, model | model |
| planted faults | each caught | 4 of 4: vt_gm's va track drawn full length, gm_ratio 8.93 (fast); bias switch on in pd, powerdown_current 85.0 uA; wake count one short, logic_bench 3,350 failures; ladder segment typed 262.6 um, model_boundary_typical_1 0.261 pF | CI run, faults check | extracted; RTL; model |
| CI on a clean clone, 8 cores | 30 min aim | 1,678 s in all (vastouch's rows 1,497 s, its faults 68 s) | CI run | wall time |

Margins at the corners and crossings, each at its own trim. The margin is
the least distance of V_int from a deciding tap over the strobe and 600 ns
after it, so the comparators' kick is in it. It is set against 14 mV, six
times the largest offset sigma (2.05 mV) with 14% for the 30-seed sample.
The offset sigma was run at the three corners only (cmpoff, 0.1-1.2 V).

| condition | trim | least margin | at C_t | margin / 14 mV | offset sigma there | run |
|---|---|---|---|---|---|---|
| typical (tt, 3.3 V, 27 C) | 8 | 47.9 mV | 3 pF | 3.4 | 1.59-2.00 mV | sign-off run |
| slow (ss, 2.7 V, -40 C) | 13 | 40.6 mV | 2 pF | 2.9 | 1.50-1.98 mV | sign-off run |
| fast (ff, 3.6 V, 85 C) | 3 | 41.0 mV | 0 pF | 2.9 | 1.69-1.96 mV | sign-off run |
| tt, 2.7 V, 85 C | 8 | 11.0 mV | 3 pF | 0.79 (missed) | not run | crossings |
| ss, 2.7 V, 85 C | 13 | 29.6 mV | 3 pF | 2.1 | not run | crossings |
| ff, 2.7 V, 85 C | 3 | 20.9 mV | 1 pF | 1.5 | not run | crossings |
| ff, 3.6 V, -40 C, VCCD 1.62 V | 3 | 17.0 mV | 2 pF | 1.2 | not run | crossings |
| ss, res and cap low, 2.7 V, -40 C | 2 | 22.4 mV | 2 pF | 1.6 | not run | crossings |
| ff, res and cap high, 3.6 V, 85 C | 14 | 38.1 mV | 0 pF | 2.7 | not run | crossings |

The whole list of what is open, with reasons, is signoff/pending; CI prints it.

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), installed
on the machine; it is not part of this repository. It runs every bench of
signoff/vastouch.toml at the corners, with the fixed-seed mismatch run, and
holds each figure to the specification's locked rows
(signoff/vastouch.limits.toml, an exact copy of the lock). Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. signoff/vt_int.toml,
signoff/vt_gm.toml and signoff/vt_cmp.toml judge the drawn blocks (DRC, LVS
and one row each on the extracted block) and pass.
Release state: the CI run of commit 6f8e23b (2026-12-22, 1,678 s on 8
cores, 96 tests passed) ended in **SIGNOFF PASS** for vastouch, with its 34
rows met and the three planted faults of that configuration caught, and in
SIGNOFF PASS for vt_cmp, vt_gm (its planted layout fault caught) and vt_int.
One item stays open in signoff/pending, outside CI: the crossings
configuration (`make crossings`, about 20 minutes) misses its own row
code_margin_crossings at tt, 2.7 V, 85 C, with 11.0 mV of code margin at
3 pF against 14 mV. Every code there is right. Analysis and the attempts in
doc/failures.md show it out of reach with this ladder.

## Use

Two commands do all on a fresh machine of this kind (ngspice 45, Icarus
Verilog, Yosys with read_slang, Magic, the sky130A kit under $PDK_ROOT,
python3 with pip):

    make demo    # the channel at typical: codes for C_t = 0, 1, 2, 3, 5 pF and the plots
    make test    # the project's tests: measurements, netlist writer, sequencer bench

Each of the two installs the Python packages it imports (numpy, scipy,
matplotlib, pytest, klayout) with pip first. `make demo` runs six
whole-channel simulations in parallel (about 3 minutes each on one core):
the five typical codes and the open margin item, C_t = 3 pF at tt, 2.7 V,
85 C. It prints each run as it ends, with its code in four digits and its
least margin against the 14 mV bar, then the total time, and writes its
plots under build/plots. `make` alone builds the sequencer's views (Yosys to
sky130_fd_sc_hd, the transistor netlist, the co-simulation image), the
generated PWL includes, the fine-edged clock of the transistor-level benches
and the drawn blocks' GDS (Magic, the kit's device generators: vt_int,
vt_gm, vt_cmp); `make signoff` runs `signoff run` on every configuration; `.ci/run` is
CI (installs, builds, tests, signs off, prints signoff/pending and the wall
time). `make chan-gates` runs the typical 2 pF channel with the sequencer as
transistors (about an hour on one core), and `make layout-png` draws
the three layout plots in doc/plots from the GDS. `make flow` takes vt_seq
through the stock OpenROAD flow under $FLOW_HOME (sky130hd, slow and fast
Liberty corners, 5% derate) and times the routed block at each corner in its
own OpenROAD session. It takes about 2 minutes on 2 cores, CI builds it before
sign-off, and the flow bench only reads its results. `make crossings` and
`make crossings-timed` run the six crossings in each mode, and `make
mim-probe` extracts one bare kit MIM to show the capacitance that Magic adds
across it.

## Pins

| pin | direction | domain | notes |
|---|---|---|---|
| vdda | supply | 2.7-3.6 V | analog supply |
| vccd | supply | 1.62-1.98 V | logic supply |
| vss | ground | | one ground |
| sense | analog | 0..VDDA | the electrode |
| ibias | analog in | near 1 V | 1 uA into the pin from a VDDA-side source; tied to VDDA inside in power-down |
| clk | in | VCCD | 1 MHz |
| pd | in | VCCD | 1 = power-down; asynchronous; the macro also defaults to power-down while VCCD is absent |
| mode | in | VCCD | static; 0 = amplification counted in clocks (default), 1 = timed by vt_timer |
| trim[3:0] | in | VCCD | static; mode 0: T = 48..143 clocks of amplification; mode 1: the timer's capacitor, T = 60-116 us at typical (tables in rtl/vt_seq.sv and doc/datasheet.md) |
| code[3:0] | out | VCCD | code[j] = 1 while V_int is below tap j (C_t below 0.5, 1.5, 2.5, 4 pF); 1111 = no touch |
| valid | out | VCCD | 0 from pd until frame 2's result, then 1 |

## Files

    spice/      the analog blocks (one a file: the five of the channel, the shared level
                shifter vt_sw_ls and the timed mode's vt_timer) and the top levels (vastouch.spice)
    rtl/        the sequencer vt_seq.sv
    model/      the real-number model of the analog path and its bench under vt_seq
    benches/    ngspice decks of the benches, the bench's world, generated phase PWL
    scripts/    frame table, measurements, trim search, model and logic benches, fine clock, plots, Yosys JSON to SPICE
    layout/     Magic Tcl of the drawn blocks, from the kit's device generators
    flow/       the sequencer's Yosys script, its OpenROAD flow and per-corner timing
    mk/         the sequencer's make rules
    tests/      pytest tests, the sequencer's Icarus benches, cases, planted faults
    signoff/    the configurations, the locked limits' copy, the pending list
    doc/        datasheet, design notes, design failures, design review table, plots

doc/datasheet.md has the pins, conditions and figures; doc/design.md where
the design departs from the plan and why; doc/failures.md each design failure
met; doc/design_review.rst the design review's findings with the run that
shows each.

## References

- Y.-T. Lin, M.-D. Ker, T.-M. Wang, "Design and Implementation of Readout
  Circuit with Threshold Voltage Compensation on Glass Substrate for Touch
  Panel Applications", Jpn. J. Appl. Phys. 50 (2011) 03CC07: section 3.1 (the
  auto-zeroed transconductor and its timing), section 3.2 (the 4-bit quantizer).
- Y.-S. Jang et al., "A 45-dB, 150-Hz, and 18-mW Touch Controller for On-Cell
  Capacitive TSP Systems", IEEE Trans. Circuits Syst. II (2014): context for a
  later mutual-capacitance mode.
