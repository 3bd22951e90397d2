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

"CI run" is `.ci/run` on a clean clone of commit fe25295 (2026-12-23, 8
cores, 30 fixed seeds): it builds everything and runs `signoff run` on
every configuration in signoff/, every bench at every corner. "Crossings"
are `make crossings` and `make crossings-timed`, "residual" is the worst-trim
residual configuration (`make residual`), "block runs" are `signoff run` of
signoff/vt_cmp.toml, vt_gm.toml and vt_int.toml, and "sim" is one `signoff
sim` of a bench; each names its commit. ngspice 45, sky130A.

Source: **extracted** means that vt_gm, vt_int and vt_cmp are simulated from
their drawn layout (Magic's extraction, with wiring capacitance), while
vt_switches, vt_sw_ls, vt_ladder and vt_timer stay schematics and the
sequencer is co-simulated (as the kit's transistors in the power bench).
**schematic** means every block from its SPICE source. The model's figures
compare it with the extracted core at the same corner and trim. The corners
are typical (tt, 3.3/1.8 V, 27 C), slow (ss, 2.7/1.62 V, -40 C, res and cap
high) and fast (ff, 3.6/1.98 V, 85 C, res and cap low).

### Default mode (amplification counted in clocks)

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
| average power, typical, C_t = 5 pF | 30 uW | 10.78 uW (by supply, and the VCCD figure's under-read, in the datasheet's Power) | sim on 518fc46, power | extracted, sequencer as transistors |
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
| planted faults | each caught | 5 of 5 in vastouch (339 s), vt_gm's layout fault | CI run, faults | extracted; RTL; model; schematic |
| CI on a clean clone, 8 cores | 30 min aim | 4,892 s in all, 4,402 s of it vastouch's rows (the transistor-level power run and the timed mode's three 5-C_t runs are the longest); aim missed | CI run | wall time |

### Timed mode (mode = 1)

The mode pin selects it. The timer is a schematic block; the rest of the
core is extracted as above.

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

### Mutual-capacitance drive (mut = 1) and fine quantizer (fine = 1)

Both modes run on the same core; doc/modes.md describes them, with their
review (MR-1..MR-5, FR-1..FR-9 in doc/design_review.rst). The figures here
are sims of 2026-12-23 (`signoff sim` of the named bench) on the helpers'
commits before their merge; the mutual runs had TX rising in clock 4, which
the merged sequencer moved to clock 1 (RX is held at ground by rst at both).
The CI run of the merged tree (commit cd5cd5c) re-ran every row; see the last row.

| figure | limit | value | run | source |
|---|---|---|---|---|
| mutual: codes at C_m = 0, 0.43, 0.84, 1.23, 1.96, 3 pF (C_t = 0), typical, slow, fast | 0000 0001 0011 0111 1111 1111 | right at all three | sim, trimmed_mutual | extracted core, vt_tx schematic |
| mutual: least code margin | 14 mV | 48.7 (typical), 41.8 (slow), 40.8 mV (fast) | sim, trimmed_mutual | extracted |
| mutual: boundaries in C_m, typical | images of 0.5, 1.5, 2.5, 4 pF: 0.217, 0.635, 1.034, 1.600 pF | 0.236, 0.662, 1.068, 1.637 pF | sim, trimmed_mutual | extracted |
| mutual: V_int's slope in C_t over its slope in C_m | none | 0.421 (typical), 0.431 (slow), 0.409 (fast) | sim, trimmed_mutual | extracted |
| mutual: crossings hot_low_ss, hot_low_ff, hot_low_tt | 14 mV | 25.4, 22.3, **11.5 mV (missed, pending)**; codes right; other three not run | sim, crossings-mutual | extracted |
| TX far end within 1% after txe falls, C_m = 3 pF | 1000 ns | 677.6-679.4 ns | sim, tx | schematic |
| TX driver VDDA power | 1 uW | 0.44 (typical), 0.29 (slow), 0.53 uW (fast) | sim, tx | schematic |
| TX in power-down, and with VCCD absent | 10 mV | 0.0075 mV at most, under 0.1 uV | sim, tx | schematic |
| fine: model, largest level-width error | 30% at typical | 21.3% (typical), 54.0% (slow), 58.0% (fast) | sim, model_fine | model |
| fine: model, steps back over 0-6 pF | 0 | 0 at all three | sim, model_fine | model |
| fine: levels at the middles of levels 0, 3, 6, 9, 12, 15 | right | right at typical and slow; **level 15 reads 14 at fast (pending)** | sim, trimmed_fine | extracted |
| fine: least margin of the selected decisions | 14 mV | **4.6 (typical), 11.2 (slow), -1.5 mV (fast), pending** | sim, trimmed_fine | extracted |
| fine: strobes' share of frame 2's VDDA energy | none | 7.7% (typical, 5.76 uW frame), 5.8% slow, 9.5% fast | sim, trimmed_fine | extracted |
| sequencer with both modes | flow clean, no negative slack | 529 cells (236 before); setup 393.8 ns, hold 0.127 ns (the fine logic's first table, 502 cells) | make flow | routed |
| planted faults of the modes | caught | tx_shifter_outputs_swapped by tx_settle; ladder_tap_caps_doubled by model_fine_width (run on a patched copy) | sims | schematic; model |
| CI on a clean clone of 0174c4c (CI=true, empty HOME) | pass | exit 0 in 5,051 s (was 6,392 s on cd5cd5c): 222 tests passed; vastouch SIGNOFF OPEN, 62 of 66 spec items (the misses az_residual, az_residual_timed, levels_fine at fast and level_margin_fine, all in pending), faults 7 of 7 caught; vt_cmp, vt_gm, vt_int SIGNOFF PASS; vastouch's sign-off 4,711 s, of which the transistor-level power run is about 40 minutes; the 30-minute aim is missed | CI run | wall time |

### Margins at the corners, crossings and worst trim residual

The margin is the least distance of V_int from a deciding tap over the
strobe and 600 ns after it, so the comparators' kick is in it. It is set
against 14 mV, six times the largest offset sigma (2.05 mV) with 14% for
the 30-seed sample; cmpoff reads at most 2.0 mV at the three corners and at
2.7 V, 85 C at the taps' common modes.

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
Release state: the CI run of commit 0174c4c (2026-12-23, 5,051 s on 8
cores, 222 tests passed) ended in **SIGNOFF OPEN** for vastouch: 62 of its 66
spec items met, the four others in signoff/pending (az_residual and
az_residual_timed, the auto-zero residual read on the drain currents, 5.9%
and 5.6% at slow, 85 C against DR-2's 0.5%, and the fine mode's levels_fine
at fast and level_margin_fine), and its seven planted faults were caught. vt_cmp, vt_gm and
vt_int ended in SIGNOFF PASS, vt_gm with its planted layout fault caught. Outside CI, signoff/pending also holds the
default mode's margin at the 2.7 V, 85 C crossing (11.0 mV at 3 pF) and at
the worst trim residual there (2.25 mV at 3 pF), each against 14 mV with
every code right; the timed mode keeps at least 14.8 mV at every condition
run. It also holds Magic's MIM extraction excess as a 'tool:' item, and the
timer's missing mismatch runs and layout.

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
| pd | in | VCCD | 1 = power-down; asynchronous; the analog side also defaults to power-down while VCCD is absent; hold pd high until VCCD and VDDA are up (the sequencer has no power-on reset) |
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
