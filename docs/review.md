# Design review table

The findings of the design review of the plan (DR-1..DR-16), and the cases of
a second review of the plan (R2-1, R2-2), each with the bench, row or test of
this project that shows it and its status. "Row" names a row of
signoff/vastouch.toml (the project's own rows and the specification's);
"schematic" figures come from transistor netlists with estimated wire loads.
Figures name their run; none comes from a drawn layout or the model yet.

| id | finding (short) | shown by | status |
|---|---|---|---|
| DR-1 | the trim range must cover the C_s and R*C_int corners; the trim picked at each corner within 1..14 | trimmed prints trim, t_needed_over_t and trim_residual_pct at every corner (rows codes_corners, wake_second_frame) | run (full run): typical trim 8 (residual -3.2%), slow trim 15 (t_needed_over_t 1.54, residual -0.9%), fast trim 0 (0.62, -0.2%); the five codes right at all three. Open: the process needs 2.48:1 of the table's 2.46:1, so the picks sit at the table's ends, not within 1..14; see docs/design.md |
| DR-2 | auto-zero residual d; M1's current at the end of az at most 0.5% of its amplification current at ss and ff, 85 C | azres (row az_residual: slow and fast at 85 C, the shortest az, 54 clocks) | met (full run): 0.032% at slow, 0.019% at fast |
| DR-3 | the V_c node's charge in the share equations; N*C_e' small against C_sr + C_ref | ratio prints dv_v, dvc_v, dvr_v, dvcr_v | run (sim, ratio, typical, nominal): electrode path 0.4930 V shared, 0.4927 V delivered (-0.05%); replica 0.5975 V, 0.5931 V (-0.73%) |
| DR-4 | the ratio measure uses the 2.5 pF tap for every seed | ratio prints vint_over_tap = V_int / V(t2); tests/test_vtmeasure.py tests the margin measure's sign both ways | run; the 30-seed spread is in CI's ratio_spread row |
| DR-5 | V_c tied to VDDA whenever pd, dis or az | ratio prints V_a after dis and at the end of az, frames 1-3; chan prints them for frames 1-2 | run (sim, ratio, typical, nominal): 0.0 V after dis, 2.5205 V at the end of az in all three frames. The +-20 ns delay of the dis shifter is not run yet |
| DR-6 | M1's drain dumped its charge on C_int | ratio prints vint_step_mv, V_int 200 ns after the reset opens | run (sim, ratio, typical, nominal): 0.32 mV (the ramp alone gives about 1 mV) |
| DR-7 | CI time; one whole-channel run within 2 minutes on one core | CI prints each configuration's seconds; docs/failures.md has the measurement | run: chan takes 3.1 min (188 s, 26,338 time points for 416 us); the clock's edges cost 4x and the co-simulation bridge 2x more. Over budget, not traded away; open |
| DR-8 | a safe state without VCCD and with the clock stopped | powerup (row powerup_current); powerdown holds pd with the clock stopped | powerup (full run): at most 0.007 uA (fast), pd_h at VDDA. pd raised in every phase with the clock stopped: tested on the logic (tests/rtl/tb_vt_seq.sv) but not yet on transistors; open, in signoff/pending |
| DR-9 | level shifters at the split-supply crossing | lshift (row lshift_crossing: slow corner at VDDA 3.6 V) | met (full run, lshift_crossing: no shifter misses); direct runs of lshift at ss, -40 C, 3.6/1.62 V gave 4.4 ns. chan at that crossing: not run yet (crossings) |
| DR-10 | code and valid around power-down and wake | chan prints code and valid of frames 1 and 2 (row frame1_quiet); tests/rtl/tb_vt_seq.sv pulses pd in every phase | run (full run, chan, typical, 2 pF): frame 1 1111 with valid 0, frame 2 1100 with valid 1; RTL bench 0 failures |
| DR-11 | power-down with a real bias source | powerdown with the bench's cascoded pMOS mirror (rows powerdown_current, bias_parked); fault bias_switch_on_in_pd | run (full run, fast): 0.011 uA, the pin 6 uV below VDDA; the planted fault is caught (faults check) |
| DR-12 | kickback on the taps | ratio prints kick_t0_mv, kick_t3_mv: tap minus V_int across the strobe; the vt_cmp bench prints kick_fc | run (sim, ratio, typical, nominal): -0.8 mV on t0, -4.3 mV on t3, measured 500 ns after the strobe, after the decision; about 4 fC a comparator input. A measure of the kick before the decision is not built |
| DR-13 | tap decoupling against ladder settling | settle (row tap_settle, fast, trim 0) | run (full run, fast): 0.42% against the 0.2% limit, with N = 8 already (docs/design.md); open, in signoff/pending |
| DR-14 | decoded phase outputs glitch | every phase output is a flop (rtl/vt_seq.sv); chan counts the phase lines' edges against the frame table (row phase_edges) | run (full run, chan, typical): 0 extra edges |
| DR-15 | tying ibias to VDDA shorts through the diode | powerdown prints idda_ua and ibias_gap_mv | run (full run, fast): 0.011 uA |
| DR-16 | the logic as transistors is too slow for the code benches | chan and trimmed use the gate netlist in d_cosim; benches/chan_gates.sp (make chan-gates) runs chan with the logic as transistors, by hand; power runs a whole frame of the transistor logic | chan_gates was stopped after 60 minutes on a loaded machine, before frame 2: the codes are not compared yet; open. The transistor-level power run showed the counter skipping, which the co-simulation cannot show; the gate netlist alone counts right, so the fault comes with the analog blocks attached; open (docs/failures.md) |
| R2-1 | az opening and the drain switches closing on the same edge could discharge V_a into C_int | frame table: az ends after clock 190-T, the drains close at 192-T (rtl/vt_seq.sv, scripts/frame.py, tests); chan prints az_drain_gap_ns at the switch gates (row az_drain_gap) | fixed; 998 ns at typical (full run) |
| R2-2 | auto-zero ends in weak inversion, so d drifts with temperature; codes at low VDDA and hot | row codes_hot_low: chan at 2.7 V, 85 C, typical process and trim; azres prints V_a at the end of az | the five codes hold (full run), but thinly: least margin 5.1 mV at 1 pF, where V_int is 0.135 V against 0.34 V at 3.3 V, 27 C. Still open: d's drift moves M1 and the replica alike, and what remains is the margin itself; a fixed-length az is not tried yet |

## Second review of the plan, as entered here

- R2-1: in the plan's frame, az opened on the same clock edge as the drain
  switches closed, so any skew between the two level shifters let V_a discharge
  through az and M1's drain switch into the grounded C_int. The frame now opens
  az a whole clock earlier.
- R2-2: the plan's auto-zero residual formula assumes square law, but d comes
  out below kT/q, so M1 settles into weak inversion and d drifts with
  temperature; the pairing of low VDDA with heat is the worst at one process.
  A five-code row at 2.7 V, 85 C was added.
