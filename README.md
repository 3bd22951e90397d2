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

Figures are from the schematic (transistors with junction areas and
estimated wire loads), ngspice 45, sky130A. "CI run" is `.ci/run` on a clean
clone of 2026-12-22, whose `signoff run signoff/vastouch.toml` ran every bench
at every corner with 30 fixed seeds; "sim" names a `signoff sim` of one bench.
No channel figure comes from a drawn layout or from the model yet; vt_int is
drawn and judged on its own (last rows). The corners are typical (tt,
3.3/1.8 V, 27 C), slow (ss, 2.7/1.62 V, -40 C, res and cap high) and fast (ff,
3.6/1.98 V, 85 C, res and cap low).

| figure | limit | value | run | source |
|---|---|---|---|---|
| codes for C_t = 0, 1, 2, 3, 5 pF at typical (frame 2) | 1111 1110 1100 1000 0000 | 1111 1110 1100 1000 0000; margins 70.5, 59.5, 66.9, 70.9, 175.0 mV | CI run, chan | schematic |
| the five codes at slow and fast after trim | right | right at both; least margin 40.3 mV (fast, 1 pF) | CI run, trimmed | schematic |
| trim picked at 27 C, 3.3 V (t_needed_over_t; steps left below, above) | in 1..14 (plan) | typical 8 (1.032; 8.45, 6.53), slow 15 (1.539; 15.09, -0.11), fast 0 (0.623; 0.06, 14.93) | CI run, trimmed | schematic |
| second frame after enable, 2 pF | 1100 | 1100 at typical, slow and fast | CI run, trimmed | schematic |
| five codes at 2.7 V, 85 C, typical process | right | right; least margin 5.2 mV (1 pF) | CI run, chan | schematic |
| five codes at 125 C (stretch) | right | right at all three corners; least margin 4.9 mV (slow, 3 pF) | CI run, trimmed | schematic |
| sigma/mean of V_int over tap 2, 2 pF, 30 seeds | 4% (stretch 2%) | 0.153% (the kit has no beta mismatch for this pMOS: optimistic) | CI run, ratio | schematic |
| average power, typical, 3.3/1.8 V, C_t = 5 pF | 30 uW | 10.2 uW: VDDA 6.15, bias pin 3.23, VCCD 0.82 (frame 1 after wake) | CI run, power | schematic, logic as transistors |
| sequencer at transistor level against the frame table | 0 clocks in error | 0 of 210 | CI run, power | schematic |
| power-down VDDA current (bias pin included), fast | 1 uA | 0.011 uA | CI run, powerdown | schematic |
| power-down VCCD leakage, fast (reported) | none | 18 nA | CI run, powerdown | schematic |
| pd raised in each of the frame's 11 phase states, phase lines frozen (DR-8) | 1 uA, every switch at its pd level | 0.015 uA at fast; every switch right | CI run, pdphase | schematic |
| VDDA current with VCCD absent (DR-8) | 1 uA | 0.007 uA at fast | CI run, powerup | schematic |
| auto-zero residual at the end of the shortest az, 85 C (DR-2) | 0.5% | 0.032% slow, 0.019% fast | CI run, azres | schematic |
| taps at the strobe against their final value, fast, trim 0 (DR-13) | 0.2% | 0.42%: missed, pending | CI run, settle | schematic |
| taps from the end of amplification to the strobe (FC-4) | 0.2% | 0.006% | CI run, chan | schematic |
| comparator, +-3 mV decisions at 0.2/0.7/1.2 V | 0 errors | 0 at all three corners | CI run, cmp | schematic |
| comparator offset sigma, 0.1-1.2 V, driven as in the channel (stretch) | none yet | 4.36-4.59 mV from 30 seeds at every corner; 5.15 mV from 300 seeds (typical, 0.1 V) | CI run, cmpoff; sim, cmpoff | schematic |
| level shifters at ss, -40 C, 3.6/1.62 V (DR-9) | all flip within 50 ns | all flip | CI run, lshift | schematic |
| az opens before the drain switches close | >= 500 ns | 997 ns | CI run, chan | schematic |
| chan with the sequencer as transistors against co-simulation, typical, 2 pF (DR-16) | codes equal | 1100 both; margin 66.89 against 66.92 mV | sim, chan_gates and chan | schematic |
| vt_int drawn: area, DRC, LVS | clean | 60.9 x 66.1 um; DRC and LVS clean; C_int 7.30 pF extracted against 7.00 pF | CI run, signoff/vt_int.toml | extracted |
| model agreement, model boundaries, logic bench, flow | see the lock | not built yet: pending | | |
| one whole-channel run (chan, co-simulated logic) | 2 min (plan) | 3.1 min on one core | sim, chan, typical (first cut) | schematic run's time |
| the power run (logic as transistors) | 20 min on one core | 15.4 min (sim); 19 min inside the CI run | sim and CI run, power | schematic run's time |

The whole list of what is open, with reasons, is signoff/pending; CI prints it.
The CI run: 55 tests passed, SIGNOFF OPEN for vastouch (every failing row is
pending), SIGNOFF PASS for vt_int, 1,478 s of wall time on 8 cores.

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`), installed
on the machine; it is not part of this repository. It runs every bench of
signoff/vastouch.toml at the corners, with the fixed-seed mismatch run, and
holds each figure to the specification's locked rows
(signoff/vastouch.limits.toml, an exact copy of the lock). Its last line is
the verdict, and only **SIGNOFF PASS** is signed off. signoff/vt_int.toml
judges the drawn vt_int (DRC, LVS, its extracted capacitance) and passes.
While rows stand in signoff/pending the channel's verdict is SIGNOFF OPEN:
the release is not signed off. Open now: the model and its agreement row,
the logic bench and reset test, the OpenROAD flow, the ladder's settling at
fast (0.42% against 0.2%), the layout of the other blocks and the extracted
rows, the margin against comparator offset at low VDDA and heat, the trim
picks at the table's ends, and the crossings.

## Use

Two commands do all on a fresh machine of this kind (ngspice 45, Icarus
Verilog, Yosys with read_slang, Magic, the sky130A kit under $PDK_ROOT,
python3 with pip):

    make demo    # the channel at typical: codes for C_t = 0, 1, 2, 3, 5 pF and the plots
    make test    # the project's tests: measurements, netlist writer, sequencer bench

Each of the two installs the Python packages it imports (numpy, scipy,
matplotlib, pytest, klayout) with pip first. `make demo` writes its plots
under build/plots. `make` alone builds the sequencer's views (Yosys to
sky130_fd_sc_hd, the transistor netlist, the co-simulation image), the
generated PWL includes, the fine-edged clock of the transistor-level benches
and the drawn blocks' GDS (Magic, the kit's device generators: vt_int,
vt_gm, vt_cmp); `make signoff` runs `signoff run` on every configuration; `.ci/run` is
CI (installs, builds, tests, signs off, prints signoff/pending and the wall
time). `make chan-gates` runs the typical 2 pF channel with the sequencer as
transistors (about an hour on one core), and `make layout-png` draws
the three layout plots in doc/plots from the GDS.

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
| trim[3:0] | in | VCCD | static; T = 48..143 clocks of amplification (table in rtl/vt_seq.sv) |
| code[3:0] | out | VCCD | code[j] = 1 while V_int is below tap j (C_t below 0.5, 1.5, 2.5, 4 pF); 1111 = no touch |
| valid | out | VCCD | 0 from pd until frame 2's result, then 1 |

## Files

    spice/      the five analog blocks (one a file) and the top levels (vastouch.spice)
    rtl/        the sequencer vt_seq.sv
    benches/    ngspice decks of the benches, the bench's world, generated phase PWL
    scripts/    frame table, measurements, trim search, fine clock, plots, Yosys JSON to SPICE
    layout/     Magic Tcl of the drawn blocks, from the kit's device generators
    flow/ mk/   Yosys script and the sequencer's make rules
    tests/      pytest tests, the sequencer's Icarus bench, cases, planted faults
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
