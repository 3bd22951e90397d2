"""Tests of the bench measurements (scripts/vtmeasure.py, scripts/frame.py,
the trim pick of scripts/trimmed.py) on waveforms with known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import frame       # noqa: E402
import trimmed     # noqa: E402
import vtmeasure as vm  # noqa: E402

VCCD, VDD = 1.8, 3.3


def test_expected_codes():
    assert [vm.expected_code(c) for c in (0, 1, 2, 3, 5)] == \
        ["1111", "1110", "1100", "1000", "0000"]
    assert vm.expected_code(0.5) == "1110"          # at the boundary: not below it
    assert vm.expected_code("4") == "0000"
    for bad in (-1, "x", float("nan")):
        with pytest.raises((vm.MeasureError, ValueError)):
            vm.expected_code(bad)


def test_trim_table_and_frame():
    assert frame.trim_table() == [48, 51, 55, 59, 63, 68, 73, 79, 85, 91, 98, 106,
                                  114, 123, 133, 143]
    t = 80
    assert "az" in frame.phases_on(190 - t, t)
    assert "az" not in frame.phases_on(191 - t, t)          # az open a clock before ...
    assert "amp" not in frame.phases_on(191 - t, t)
    assert {"amp", "rep"} <= frame.phases_on(192 - t, t)    # ... the drains close
    amp_clocks = sum("amp" in frame.phases_on(c, t) for c in range(200))
    assert amp_clocks == t + 1                               # 192-T lands the drain
    assert {"sin", "rep", "cmp"} <= frame.phases_on(194, t)  # V_cr held through the strobe
    assert "sin" not in frame.phases_on(195, t)              # a clock before vct ties V_c
    assert "vct" in frame.phases_on(196, t)
    with pytest.raises(ValueError):
        frame.phases_on(200, t)
    with pytest.raises(ValueError):
        frame.phases_on(0, 40)


def test_margin_sign_and_size():
    taps = [0.28, 0.39, 0.52, 0.72]
    assert vm.margin_mv(0.45, taps, "1100") == pytest.approx(60.0)
    assert vm.margin_mv(0.45, taps, "1110") == pytest.approx(-60.0)   # wrong side
    assert vm.margin_mv(0.20, taps, "1111") == pytest.approx(80.0)
    with pytest.raises(vm.MeasureError):
        vm.margin_mv(0.45, taps[:3], "1100")


def test_edges_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    e = vm.edges(t, v, 0.25)
    assert e[0][1] == 1 and e[0][0] == pytest.approx(0.25)
    assert e[1][1] == -1 and e[1][0] == pytest.approx(2.75)


def synth(trim=7, frames=2, t0=4e-6, code="1100", glitch=None, overlap=False, clock=1e-6):
    """Waveforms of a channel run: phase lines from the frame table, code and
    valid as the sequencer sets them, V_int and taps held, V_a low in dis and
    settled in az. Every time but t0 and the glitch's scales with `clock`."""
    t_amp = frame.trim_table()[trim]
    dt = 0.1 * clock
    n = int((t0 + (frames * 200 + 5) * clock) / dt)
    tt = np.arange(n) * dt
    w = {"time": tt}
    clk = np.floor((tt - t0) / clock + 1e-9).astype(int)
    for ph in frame.PHASES:
        on = np.array([ph in frame.WAKE_STATE if c < 0 else ph in frame.phases_on(c % 200, t_amp)
                       for c in clk])
        w[ph] = np.where(on, VCCD, 0.0)
    if glitch:
        ph, at = glitch
        i = int(at / dt)
        w[ph] = w[ph].copy()
        w[ph][i:i + 2] = VCCD - w[ph][i]
    # VDDA side of az and amp: az_hb high while az is off
    w["az_hb"] = np.where(w["az"] > 0, 0.0, VDD)
    w["amp_h"] = np.where(w["amp"] > 0, VDD, 0.0)
    if overlap:                                  # drains close before az opens
        w["amp_h"] = np.roll(w["amp_h"], -12)
    frame_no = np.where(clk >= 0, clk // 200 + 1, 0)
    cpos = np.where(clk >= 0, clk % 200, -1)
    res2 = (frame_no > 2) | ((frame_no == 2) & (cpos >= 196))
    for j in range(4):
        bit = float(code[3 - j])
        w[f"code{j}"] = np.where(res2, VCCD * bit, VCCD)
    w["valid"] = np.where(res2, VCCD, 0.0)
    # clock high in the first half of each clock, pd falling 9.5 clocks before
    # frame 1, the count of the sequencer's wake and frame clocks
    w["clk"] = np.where(((tt - t0) % clock) < 0.5 * clock - 1e-12, VCCD, 0.0)
    w["pd"] = np.where(tt < t0 - 9.5 * clock, VCCD, 0.0)
    cnt = np.where(clk >= 0, clk % 200, np.maximum(0, clk + 8))
    cnt = np.where(tt < t0 - 9 * clock, 0, cnt)
    for i in range(8):
        w[f"cnt{i}"] = np.where((cnt >> i) & 1, VCCD, 0.0)
    w["vint"] = np.full(n, 0.45)
    for j, v in enumerate([0.28, 0.39, 0.52, 0.72]):
        w[f"t{j}"] = np.full(n, v)
    # V_a follows dis and az two samples (0.2 clocks) late
    dis, az = (np.concatenate([w[ph][:2], w[ph][:-2]]) for ph in ("dis", "az"))
    w["va"] = np.where(dis > 0, 0.2, np.where(az > 0, 2.2, 2.5))
    return w


def test_chan_right_code():
    f = vm.chan(synth(code="1100"), 2, VCCD, 7, VDD)
    assert f["code_ok"] == 1 and f["code_f2"] == 1100 and f["valid_f2"] == 1
    assert f["code_f1"] == 1111 and f["valid_f1"] == 0 and f["frame1_quiet"] == 1
    assert f["margin_mv"] == pytest.approx(60.0)
    assert f["phase_edge_excess"] == 0
    assert f["az_drain_gap_ns"] == pytest.approx(1000.0, abs=120)


def test_chan_wrong_code_and_glitch():
    f = vm.chan(synth(code="1110"), 2, VCCD, 7, VDD)
    assert f["code_ok"] == 0
    w = synth(code="1110")
    w["vint"][:] = 0.35                  # between t0 and t1: the 1 pF code
    f = vm.chan(w, 2, VCCD, 7, VDD)
    assert f["margin_mv"] == pytest.approx(-40.0)
    assert vm.chan(w, 1, VCCD, 7, VDD)["margin_mv"] == pytest.approx(40.0)
    g = vm.chan(synth(glitch=("shr", 150e-6)), 2, VCCD, 7, VDD)
    assert g["phase_edge_excess"] == 2


def test_chan_tap_drift():
    assert vm.chan(synth(), 2, VCCD, 7, VDD)["tap_drift_pct"] == pytest.approx(0.0)
    w = synth()
    t = w["time"]
    st = vm.strobes(w, VCCD)[1]
    # t3 falls 1.2% during clock 193, the others hold; then a rise of t1 by 3%
    w["t3"] = np.where(t > st - 0.8e-6, 0.72 * 0.988, 0.72)
    assert vm.chan(w, 2, VCCD, 7, VDD)["tap_drift_pct"] == pytest.approx(1.2, rel=1e-3)
    w["t1"] = np.where(t > st - 0.5e-6, 0.39 * 1.03, 0.39)
    assert vm.chan(w, 2, VCCD, 7, VDD)["tap_drift_pct"] == pytest.approx(3.0, rel=1e-3)


def test_chan_margin_counts_the_kick():
    w = synth(code="1100")
    t = w["time"]
    st = vm.strobes(w, VCCD)[1]
    # V_int kicked 7 mV down toward t1 for 30 ns inside the decision window
    fine = np.sort(np.concatenate([t, st + np.arange(0, 100e-9, 5e-9)]))
    for name in w:
        if name != "time":
            w[name] = np.interp(fine, t, w[name])
    w["time"] = fine
    w["vint"] = np.where((fine > st + 18e-9) & (fine < st + 52e-9), 0.443, 0.45)
    f = vm.chan(w, 2, VCCD, 7, VDD)
    assert f["margin_pre_mv"] == pytest.approx(60.0)
    assert f["margin_mv"] == pytest.approx(53.0, abs=0.5)
    # the same kick after the decision window leaves the margin alone
    w2 = synth(code="1100")
    w2["vint"] = np.where(w2["time"] > st + 0.7e-6, 0.443, 0.45)
    assert vm.chan(w2, 2, VCCD, 7, VDD)["margin_mv"] == pytest.approx(60.0)


def test_chan_reads_v_a_in_dis_and_az():
    f = vm.chan(synth(), 2, VCCD, 7, VDD)
    assert f["va_dis_f1"] == pytest.approx(0.2) and f["va_dis_f2"] == pytest.approx(0.2)
    assert f["va_az_f1"] == pytest.approx(2.2) and f["va_az_f2"] == pytest.approx(2.2)


def test_chan_at_a_scaled_clock():
    print("chan on a 1040 ns clock against the 1 us one")
    base = vm.chan(synth(), 2, VCCD, 7, VDD)
    slow = vm.chan(synth(clock=1.04e-6), 2, VCCD, 7, VDD, clock=1.04e-6)
    assert slow.keys() == base.keys()
    for k in base:
        if k == "az_drain_gap_ns":
            # az opens a whole clock before the drains close
            assert slow[k] == pytest.approx(1.04 * base[k], abs=10)
        else:
            assert slow[k] == pytest.approx(base[k], abs=1e-9), k
    fast = vm.chan(synth(clock=0.962e-6), 2, VCCD, 7, VDD, clock=0.962e-6)
    assert fast["margin_mv"] == pytest.approx(60.0) and fast["phase_edge_excess"] == 0
    assert fast["va_dis_f2"] == pytest.approx(0.2) and fast["va_az_f2"] == pytest.approx(2.2)


def test_chan_at_the_wrong_clock():
    print("chan read with a period that is not the run's, in both orders")
    for run, told in ((1.04e-6, 1e-6), (1e-6, 1.04e-6)):
        f = vm.chan(synth(clock=run), 2, VCCD, 7, VDD, clock=told)
        # frame starts land 7.8 clocks off: V_a is read in the wrong phase
        assert f["phase_edge_excess"] > 0
        readings = [f[k] for k in ("va_dis_f1", "va_az_f1", "va_dis_f2", "va_az_f2")]
        assert readings != pytest.approx([0.2, 2.2, 0.2, 2.2], abs=0.1)
    for bad in (0, -1e-6, float("nan"), float("inf"), "1us", None):
        with pytest.raises(vm.MeasureError):
            vm.chan(synth(), 2, VCCD, 7, VDD, clock=bad)


def test_chan_drain_overlap():
    f = vm.chan(synth(overlap=True), 2, VCCD, 7, VDD)
    assert f["az_drain_gap_ns"] < 0


def test_chan_needs_two_frames():
    with pytest.raises(vm.MeasureError):
        vm.chan(synth(frames=1), 2, VCCD, 7, VDD)


def power_run(trim=8, frames=1):
    w = synth(trim=trim, frames=frames, t0=12e-6)
    n = len(w["time"])
    w["i(vdda)"] = np.full(n, -2e-6)
    w["i(vbias)"] = np.full(n, 1e-6)
    w["i(vccd)"] = np.full(n, -1e-6)
    return w


def test_power_known_answer():
    p = vm.power(power_run(), VDD, VCCD)
    assert p["avg_uw"] == pytest.approx(3.3 * 3 + 1.8, rel=1e-6)
    assert p["vdda_uw"] == pytest.approx(6.6) and p["ibias_uw"] == pytest.approx(3.3)
    assert p["vccd_uw"] == pytest.approx(1.8)
    assert p["frame_errors"] == 0 and p["frame_clocks"] >= 209
    assert "first_error_us" not in p


def test_power_frame_window():
    # VCCD draws 1 uA more during frame 1 only: the average sees all of it,
    # and none of the current before clock 0 or after clock 199
    w = power_run()
    t = w["time"]
    inside = (t >= 12e-6) & (t <= 212e-6)
    w["i(vccd)"] = np.where(inside, -2e-6, -9e-6)
    assert vm.power(w, VDD, VCCD)["vccd_uw"] == pytest.approx(3.6, rel=2e-3)


def test_power_frame_check_catches_a_skipped_count():
    w = power_run()
    t = w["time"]
    # cnt2 held low from clock 101 of frame 1 on: the count 101 -> 96 seen at
    # transistor level
    late = t >= 12e-6 + 101e-6
    w["cnt2"] = np.where(late, 0.0, w["cnt2"])
    p = vm.power(w, VDD, VCCD)
    assert p["frame_errors"] > 0
    assert p["first_error_us"] == pytest.approx(12 + 101, abs=0.1)


def test_power_frame_check_phase_and_trim():
    w = power_run(trim=8)
    assert vm.power(w, VDD, VCCD, trim=8)["frame_errors"] == 0
    assert vm.power(w, VDD, VCCD, trim=9)["frame_errors"] > 0    # T 91 against 85
    w = power_run()
    w["shr"] = w["shr"].copy()
    i = np.searchsorted(w["time"], 12e-6 + 50.2e-6)
    w["shr"][i:i + 5] = VCCD                     # shr on for half of clock 50
    p = vm.power(w, VDD, VCCD)
    assert p["frame_errors"] == 1
    assert p["first_error_us"] == pytest.approx(62.0, abs=0.1)


def test_power_frame_check_sees_the_second_half_of_a_clock():
    # rst pulses high from the falling clock edge of clock 191 to the next
    # rising edge, the upset seen once at transistor level
    w = power_run()
    t = w["time"]
    w["rst"] = np.where((t >= 12e-6 + 191.5e-6) & (t < 12e-6 + 192e-6), VCCD, w["rst"])
    p = vm.power(w, VDD, VCCD)
    assert p["frame_errors"] == 1
    assert p["first_error_us"] == pytest.approx(12 + 191, abs=0.1)


def test_power_needs_a_whole_frame():
    w = power_run()
    cut = w["time"] <= 150e-6
    with pytest.raises(vm.MeasureError):
        vm.power({k: v[cut] for k, v in w.items()}, VDD, VCCD)
    w = power_run()
    del w["cnt5"]
    with pytest.raises(vm.MeasureError):
        vm.power(w, VDD, VCCD)


def test_wrdata_reading(tmp_path):
    good = tmp_path / "w.dat"
    good.write_text(" time v(code3) v(xa.vint)\n 0 0 0.1\n 1e-6 1.8 0.2\n")
    w = vm.read_wrdata(str(good))
    assert w["code3"][1] == 1.8 and w["vint"][1] == 0.2
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(tmp_path / "missing.dat"))
    bad = tmp_path / "b.dat"
    bad.write_text(" time v(a)\n 0 0\n 1e-6 nope\n")
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(bad))
    short = tmp_path / "s.dat"
    short.write_text(" time v(a)\n 0 0\n 1e-6\n")
    with pytest.raises(vm.MeasureError):
        vm.read_wrdata(str(short))


def test_cli_fails_on_missing_input(tmp_path, capsys):
    assert vm.main(["chan", str(tmp_path / "none.dat"), "--ct-pf", "2",
                    "--vccd", "1.8", "--vdd", "3.3"]) == 2


@pytest.mark.parametrize("t_needed, want", [(80, 7), (77.5, 7), (75.5, 6), (40, 0),
                                             (200, 15), (143, 15), (48, 0)])
def test_pick_trim(t_needed, want):
    table = frame.trim_table()
    assert trimmed.pick_trim(lambda n: table[n] / t_needed) == want


def test_pick_trim_both_orders():
    # the nearer of the two neighbours wins whichever side it lies on
    table = frame.trim_table()
    below = math.sqrt(table[6] * table[7]) * 1.01      # nearer 79
    above = math.sqrt(table[6] * table[7]) * 0.99      # nearer 73
    assert trimmed.pick_trim(lambda n: table[n] / below) == 7
    assert trimmed.pick_trim(lambda n: table[n] / above) == 6


def test_bad_ngspice_logs_are_caught():
    import re
    for line in ("$root/build/vt_seq_gl.vvp: Unable to open input file.",
                 "Instance: a.xs.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0.",
                 "Error: no such vector vint"):
        assert re.search(trimmed.BAD_LOG, line, re.M | re.I)
    assert not re.search(trimmed.BAD_LOG, "vint = 4.5e-01\nTotal analysis time = 3", re.M | re.I)


def test_with_root_inlines_bench_includes():
    text = trimmed.with_root(".include $ROOT/benches/vt_seq_cosim.spice\n")
    assert "$ROOT" not in text and "sim_args" in text


def test_trim_room_both_ends():
    low, high = trimmed.trim_room(48.0)
    assert low == pytest.approx(0.0, abs=1e-9) and high == pytest.approx(15.0, abs=0.1)
    low, high = trimmed.trim_room(48.0 * (143 / 48) ** (2 / 15))
    assert low == pytest.approx(2.0) and high == pytest.approx(13.0, abs=0.1)
    low, high = trimmed.trim_room(150.0)             # past the longest T: negative
    assert high < 0 and low > 15
    low, high = trimmed.trim_room(40.0)              # below the shortest
    assert low < 0
    with pytest.raises(trimmed.TrimError):
        trimmed.trim_room(0)


def pd_run(idda_ua=0.01, stray=None):
    """Waveforms of the pdphase bench: pd windows from 2 us, drives at their
    power-down levels while pd is high; `stray` = (drive, window) left wrong."""
    n_states = len(frame.frame_states(87))
    dt = 0.05e-6
    tt = np.arange(int((2e-6 + n_states * frame.PD_WINDOW) / dt) + 2) * dt
    w = {"time": tt}
    rel = (tt - 2e-6) % frame.PD_WINDOW
    window = np.floor((tt - 2e-6) / frame.PD_WINDOW).astype(int)
    pd_high = (tt < 2e-6) | (rel < frame.PD_FALL) | (rel >= frame.PD_RISE)
    w["i(vdda)"] = np.where(pd_high, -idda_ua * 1e-6, -5e-6)
    w["i(vbias)"] = np.where(pd_high, 0.0, 1e-6)
    for name, level in vm.PD_DRIVES.items():
        w[name] = np.where(pd_high, VDD * level, VDD * 0.5)
    if stray:
        name, k = stray
        w[name] = np.where(window == k, VDD * (1 - vm.PD_DRIVES[name]), w[name])
    return w


def test_pdphase_known_answer():
    f = vm.pdphase(pd_run(idda_ua=0.02), VDD)
    assert f["states"] == 11 and f["switch_errors"] == 0
    assert f["idda_max_ua"] == pytest.approx(0.02, rel=1e-3)


def test_pdphase_worst_state_and_stray_switch():
    w = pd_run()
    win = np.floor((w["time"] - 2e-6) / frame.PD_WINDOW).astype(int)
    for k, extra in ((2, 0.5e-6), (9, 0.3e-6)):         # two states draw more
        w["i(vdda)"] = np.where(win == k, w["i(vdda)"] - extra, w["i(vdda)"])
    f = vm.pdphase(w, VDD)
    assert f["idda_max_ua"] == pytest.approx(0.51, rel=1e-3)
    assert f["idda_s9_ua"] == pytest.approx(0.31, rel=1e-3)
    assert vm.pdphase(pd_run(stray=("amp_h", 5)), VDD)["switch_errors"] == 1
    assert vm.pdphase(pd_run(stray=("rsti_h", 0)), VDD)["switch_errors"] == 1


def test_pdphase_short_or_missing_run_fails():
    w = pd_run()
    cut = w["time"] <= 40e-6
    with pytest.raises(vm.MeasureError):
        vm.pdphase({k: v[cut] for k, v in w.items()}, VDD)
    w = pd_run()
    del w["vct_h"]
    with pytest.raises(vm.MeasureError):
        vm.pdphase(w, VDD)


def test_pd_state_sources():
    states, phases, pd = frame.pd_state_sources(87, 2e-6)
    assert len(states) == 11 and states[0][0] == 0 and states[-1][0] == 196
    # pd falls and rises once in every window
    assert sum(1 for a, b in zip(pd, pd[1:]) if a[1] == 1 and b[1] == 0) == 11
    # amp is on in the windows of clocks 105 and 106 only
    amp_on = [t for t, v in phases["amp"] if v == 1]
    assert amp_on[0] == pytest.approx(2e-6 + 5 * frame.PD_WINDOW + 3e-9)


def test_amp_g_edges_one_pulse_a_frame():
    print("amp_g: one rise and one fall a frame, a glitch counts twice")
    t = np.linspace(0, 400e-6, 40001)
    pulse = ((t % 200e-6) > 80e-6) & ((t % 200e-6) < 170e-6)
    w = {"time": t, "amp_g": 3.3 * pulse.astype(float)}
    assert vm.amp_g_edge_excess(w, 0, 400e-6, 3.3) == 0
    glitch = pulse | ((t > 100e-6) & (t < 100.5e-6))
    glitch &= ~((t > 120e-6) & (t < 120.5e-6))
    w["amp_g"] = 3.3 * glitch.astype(float)
    assert vm.amp_g_edge_excess(w, 0, 400e-6, 3.3) == 2
    w["amp_g"] = 3.3 * (((t % 200e-6) > 80e-6) & (t < 200e-6)).astype(float)
    assert vm.amp_g_edge_excess(w, 0, 400e-6, 3.3) == 2
    with pytest.raises(vm.MeasureError):
        vm.amp_g_edge_excess({"time": t}, 0, 400e-6, 3.3)
