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

Figures of the first cut: schematic (transistors with junction areas and
estimated wire loads), ngspice 45, sky130A. "full run" is `signoff run
signoff/vastouch.toml` of 2026-12-21 in the work tree, the same command CI
runs; "sim" names a `signoff sim` of one bench. No figure comes from a drawn
layout or from the model yet. The corners are typical (tt, 3.3/1.8 V, 27 C),
slow (ss, 2.7/1.62 V, -40 C, res and cap high) and fast (ff, 3.6/1.98 V, 85 C,
res and cap low).

| figure | limit | value | run | source |
|---|---|---|---|---|
| codes for C_t = 0, 1, 2, 3, 5 pF at typical (frame 2) | 1111 1110 1100 1000 0000 | 1111 1110 1100 1000 0000; margins 70.6, 59.1, 66.4, 70.3, 174.0 mV | full run, chan | schematic |
| the five codes at slow and fast after trim | right | right at both; least margin 40.3 mV (fast, 1 pF) | full run, trimmed | schematic |
| trim picked at 27 C, 3.3 V (t_needed_over_t) | in 1..14 (plan) | typical 8 (1.033), slow 15 (1.543), fast 0 (0.622) | full run, trimmed | schematic |
| second frame after enable, 2 pF | 1100 | 1100 at typical, slow and fast | full run, trimmed | schematic |
| five codes at 2.7 V, 85 C, typical process | right | right; least margin 5.1 mV (1 pF) | full run, chan | schematic |
| five codes at 125 C (stretch) | right | right at all three corners; least margin 3.9 mV | full run, trimmed | schematic |
| sigma/mean of V_int over tap 2, 2 pF, 30 seeds | 4% (stretch 2%) | 0.15% (the kit has no beta mismatch for this pMOS: optimistic) | full run, ratio | schematic |
| average power, typical, 3.3/1.8 V, C_t = 5 pF | 30 uW | 10.1 uW: VDDA 6.15, bias pin 3.23, VCCD 0.74 (frame 1 after wake; count and phase lines right on all 211 clocks) | sim, power, typical | schematic, logic as transistors |
| power-down VDDA current (bias pin included), fast | 1 uA | 0.011 uA | full run, powerdown | schematic |
| power-down VCCD leakage, fast (reported) | none | 17 nA | full run, powerdown | schematic |
| VDDA current with VCCD absent (DR-8) | 1 uA | 0.007 uA at fast | full run, powerup | schematic |
| auto-zero residual at the end of the shortest az, 85 C (DR-2) | 0.5% | 0.032% slow, 0.019% fast | full run, azres | schematic |
| taps at the strobe against their final value, fast, trim 0 (DR-13) | 0.2% | 0.42%: missed, pending | full run, settle | schematic |
| comparator, +-3 mV decisions at 0.2/0.7/1.2 V | 0 errors | 0 at all three corners | full run, cmp | schematic |
| level shifters at ss, -40 C, 3.6/1.62 V (DR-9) | all flip within 50 ns | all flip | full run, lshift | schematic |
| az opens before the drain switches close | >= 500 ns | 998 ns | full run, chan | schematic |
| model agreement, model boundaries, logic bench, flow | see the lock | not built yet: pending | | |
| one whole-channel run (chan, co-simulated logic) | 2 min (plan) | 3.1 min on one core | sim, chan, typical | schematic run's time |

The whole list of what is open, with reasons, is signoff/pending; CI prints it.
`.ci/run` on a clean clone (2026-12-21, 8 cores): tests 35 passed, SIGNOFF
OPEN, 2,046 s of wall time, the same figures as the full run.

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), installed
on the machine; it is not part of this repository. It runs every bench of
signoff/vastouch.toml at the corners, with the fixed-seed mismatch run, and
holds each figure to the specification's locked rows
(signoff/vastouch.limits.toml, an exact copy of the lock). Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN: this first cut is not signed off.

## Use

Two commands do all on a fresh machine of this kind (ngspice 45, Icarus
Verilog, Yosys with read_slang, the sky130A kit under $PDK_ROOT, python3):

    make demo    # the channel at typical: codes for C_t = 0, 1, 2, 3, 5 pF and the plots
    make test    # the project's tests: measurements, netlist writer, sequencer bench

`make` alone builds the sequencer's views (Yosys to sky130_fd_sc_hd, the
transistor netlist, the co-simulation image) and the generated PWL includes;
`make signoff` runs `signoff run` on every configuration; `.ci/run` is CI
(installs numpy, scipy, matplotlib and pytest, builds, tests, signs off,
prints signoff/pending and the wall time). `make chan-gates` runs the
typical 2 pF channel with the sequencer as transistors (about 30 minutes).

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
| trim[3:0] | in | VCCD | static; T = round(54 * 1.062^trim) clocks of amplification |
| code[3:0] | out | VCCD | code[j] = 1 while V_int is below tap j (C_t below 0.5, 1.5, 2.5, 4 pF); 1111 = no touch |
| valid | out | VCCD | 0 from pd until frame 2's result, then 1 |

## Files

    spice/      the five analog blocks (one a file) and the top levels (vastouch.spice)
    rtl/        the sequencer vt_seq.sv
    benches/    ngspice decks of the benches, the bench's world, generated phase PWL
    scripts/    frame table, measurements, trim search, plots, Yosys JSON to SPICE
    flow/ mk/   Yosys script and the sequencer's make rules
    tests/      pytest tests, the sequencer's Icarus bench, cases, planted faults
    signoff/    the configuration, the locked limits' copy, the pending list
    doc/       datasheet, design notes, design failures, design review table, plots

doc/datasheet.md has the pins, conditions and figures; doc/design.md where
the first cut departs from the plan and why; doc/failures.md each design
failure met; doc/design_review.rst the design review's findings with the run that
shows each.

## References

- Y.-T. Lin, M.-D. Ker, T.-M. Wang, "Design and Implementation of Readout
  Circuit with Threshold Voltage Compensation on Glass Substrate for Touch
  Panel Applications", Jpn. J. Appl. Phys. 50 (2011) 03CC07: section 3.1 (the
  auto-zeroed transconductor and its timing), section 3.2 (the 4-bit quantizer).
- Y.-S. Jang et al., "A 45-dB, 150-Hz, and 18-mW Touch Controller for On-Cell
  Capacitive TSP Systems", IEEE Trans. Circuits Syst. II (2014): context for a
  later mutual-capacitance mode.
