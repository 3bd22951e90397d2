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

RESULTS_TABLE

The whole list of what is open, with reasons, is signoff/pending; CI prints it.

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
    docs/       datasheet, design notes, design failures, design review table, plots

docs/datasheet.md has the pins, conditions and figures; docs/design.md where
the first cut departs from the plan and why; docs/failures.md each design
failure met; docs/review.md the design review's findings with the run that
shows each.

## References

- Y.-T. Lin, M.-D. Ker, T.-M. Wang, "Design and Implementation of Readout
  Circuit with Threshold Voltage Compensation on Glass Substrate for Touch
  Panel Applications", Jpn. J. Appl. Phys. 50 (2011) 03CC07: section 3.1 (the
  auto-zeroed transconductor and its timing), section 3.2 (the 4-bit quantizer).
- Y.-S. Jang et al., "A 45-dB, 150-Hz, and 18-mW Touch Controller for On-Cell
  Capacitive TSP Systems", IEEE Trans. Circuits Syst. II (2014): context for a
  later mutual-capacitance mode.
