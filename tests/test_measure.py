import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 1.8
SLOPE = 50e3  # V/s
STEP = 5e-9


# SYNTHETIC RECORDS

def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_targets(path, pairs, conversions):
    with open(path, "w") as handle:
        handle.write("level_a " + " ".join(str(a) for a, _ in pairs) + "\n")
        handle.write("level_b " + " ".join(str(b) for _, b in pairs) + "\n")
        handle.write(f"conversions {conversions}\n")


def window(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


PIX_RST_TAU = 50e-9


def conversion_grid(count):
    time = np.arange(0, 1.5e-6 + 20e-6 * count + 0.1e-6, STEP)
    ramp_start = np.zeros_like(time)
    latch = window(time, 0, 1.5e-6)
    ramp = np.full_like(time, 0.15)
    starts = []
    for number in range(count):
        begin = 1.5e-6 + 20e-6 * number
        start = begin + 6e-6
        starts.append(start)
        ramp_start += window(time, start, begin + 18e-6)
        latch += window(time, begin + 17e-6, begin + 18e-6)
        running = (time >= start) & (time < begin + 18e-6)
        ramp[running] = np.minimum(0.15 + SLOPE * (time[running] - start), 0.65)
    return time, ramp, ramp_start, latch, starts


def pix_rst_line(time, count):
    """High through reset, then rising with PIX_RST_TAU at the start of every later conversion."""
    line = window(time, 0, 3.5e-6)
    for number in range(1, count):
        begin = 1.5e-6 + 20e-6 * number
        rising = (time >= begin) & (time < begin + 2e-6)
        line[rising] = VDD * (1 - np.exp(-(time[rising] - begin) / PIX_RST_TAU))
    return line


def comparator(time, starts, level, offset=0.0):
    pwm = np.zeros_like(time)
    for start in starts:
        pwm += window(time, start, start + (level + offset - 0.15) / SLOPE)
    return pwm


def flags_record(directory, pair, level_a, level_b, flags_seen, droops=None, signs_seen=None):
    """One unit over two conversions. droops maps (conversion, side) to a rate (V/s) at which that
    sense node falls from that conversion's ramp start. SIGN is right in both unless signs_seen says."""
    time, ramp, ramp_start, latch, starts = conversion_grid(2)
    columns = {"time": time, "ramp": ramp, "ramp_start": ramp_start, "flag_latch": latch,
               "pix_rst": pix_rst_line(time, 2), "flag": np.zeros_like(time), "sign": np.zeros_like(time)}
    for side, level in zip("ab", (level_a, level_b)):
        sense = np.full_like(time, level)
        for number, start in enumerate(starts):
            rate = (droops or {}).get((number, side), 0.0)
            running = (time >= start) & (time < start + 12e-6)
            sense[running] -= rate * (time[running] - start)
        columns[f"xunit.sense_{side}"] = sense
        columns[f"xunit.pwm_{side}"] = comparator(time, starts, level)
    columns["xunit.x"] = np.where((columns["xunit.pwm_a"] > VDD / 2) != (columns["xunit.pwm_b"] > VDD / 2), VDD, 0.0)
    for start, seen in zip(starts, flags_seen):
        columns["flag"][time >= start + 11e-6] = VDD if seen else 0.0
    for start, sign in zip(starts, signs_seen or [level_a > level_b] * 2):
        columns["sign"][time >= start + 11e-6] = VDD if sign else 0.0
    write(os.path.join(directory, "flags.dat"), columns)
    write_unit_targets(os.path.join(directory, "targets.dat"), pair, level_a, level_b)


def write_unit_targets(path, pair, level_a, level_b, conversions=2):
    with open(path, "w") as handle:
        handle.write(f"pair {pair}\nlevel_a {level_a}\nlevel_b {level_b}\nconversions {conversions}\n")


def figures(printed):
    return dict(printed)


# PRIMITIVES

def test_crossing_direction_and_time():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 4e-6, 0.0, VDD)
    values[(time >= 7e-6)] = 0.0
    assert measure.first_crossing(time, values, 0.9, +1, 0) == pytest.approx(3.995e-6, abs=6e-9)
    assert measure.first_crossing(time, values, 0.9, -1, 0) == pytest.approx(6.995e-6, abs=6e-9)
    assert measure.first_crossing(time, values, 0.9, -1, 0, 5e-6) is None


def test_time_above_gives_the_pulse_width():
    time = np.arange(0, 10e-6, STEP)
    pulse = window(time, 2e-6, 3.2e-6)
    assert measure.time_above(time, pulse, 0.9, 0, 10e-6 - STEP) == pytest.approx(1.2e-6, abs=2 * STEP)
    assert measure.time_above(time, pulse, 0.9, 2.5e-6, 10e-6 - STEP) == pytest.approx(0.7e-6, abs=2 * STEP)


@pytest.mark.parametrize("bump", [+30e-9, -30e-9])
def test_inl_finds_a_deviation_of_either_sign(bump):
    levels = np.linspace(0.2, 0.6, 9)
    widths = (levels - 0.15) / SLOPE
    widths[6] += bump
    deviation, slope = measure.best_fit_inl(levels, widths)
    # A lone bump at point 6 of 9 keeps 1 - 1/9 - 4/60 of its size after the fit.
    assert deviation == pytest.approx(abs(bump) * (1 - 1 / 9 - 4 / 60), rel=0.02)
    assert slope == pytest.approx(1 / SLOPE, rel=0.01)


def test_value_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# FLAGS

def test_flags_names_the_pair_and_gives_known_widths(tmp_path):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    result = figures(measure.flags(str(tmp_path), VDD))
    assert result["wrong_flags"] == 0
    for number in (1, 2):
        assert result[f"conv{number}_pair7_width_us"] == pytest.approx(1.8, abs=0.01)
        assert result[f"conv{number}_pair7_trip_a_us"] == pytest.approx(1.0, abs=0.01)
        assert result[f"conv{number}_pair7_trip_b_us"] == pytest.approx(2.8, abs=0.01)
        assert result[f"conv{number}_pair7_slope_mv_per_us"] == pytest.approx(50, rel=0.01)
        assert result[f"conv{number}_pair7_va_mv"] == pytest.approx(200)
        assert result[f"conv{number}_pair7_vb_mv"] == pytest.approx(290)
        assert result[f"conv{number}_pair7_expected"] == 1
    assert not any("pair0" in name for name in result)

    flags_record(tmp_path, 11, 0.6, 0.4, [True, True])
    assert figures(measure.flags(str(tmp_path), VDD))["conv2_pair11_width_us"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("level_a, level_b, flags_seen, wrong", [
    (0.2, 0.29, [True, False], 1), (0.2, 0.29, [False, True], 1), (0.2, 0.29, [False, False], 1),
    (0.4, 0.4, [False, True], 1), (0.4, 0.4, [False, False], 0), (0.23, 0.2, [True, True], 1)])
def test_flags_counts_a_pair_with_any_wrong_flag_once(tmp_path, level_a, level_b, flags_seen, wrong):
    flags_record(tmp_path, 3, level_a, level_b, flags_seen)
    result = figures(measure.flags(str(tmp_path), VDD))
    assert result["wrong_flags"] == wrong
    assert [result[f"conv{number}_pair3_flag"] for number in (1, 2)] == [float(seen) for seen in flags_seen]


@pytest.mark.parametrize("level_a, level_b, flags_seen, signs_seen, wrong", [
    (0.2, 0.29, [True, True], [False, False], 0), (0.29, 0.2, [True, True], [True, True], 0),
    (0.2, 0.29, [True, True], [False, True], 1), (0.29, 0.2, [True, True], [False, True], 1),
    (0.29, 0.2, [False, False], [False, False], 0), (0.4, 0.4, [True, True], [True, False], 0)])
def test_flags_judges_sign_only_where_flagged(tmp_path, level_a, level_b, flags_seen, signs_seen, wrong):
    flags_record(tmp_path, 5, level_a, level_b, flags_seen, signs_seen=signs_seen)
    result = figures(measure.flags(str(tmp_path), VDD))
    assert result["wrong_signs"] == wrong
    assert [result[f"conv{number}_pair5_sign"] for number in (1, 2)] == [float(seen) for seen in signs_seen]


# Trips of (0.4, 0.6): A 5 us and B 9 us after ramp start; a move is taken from 10 ns after ramp start to
# 10 ns before the node's own trip.
@pytest.mark.parametrize("droops, expected_mv", [
    ({}, 0.0),
    ({(0, "a"): 80.0, (1, "b"): 50.0}, 1e3 * 50.0 * (9e-6 - 20e-9)),
    ({(0, "b"): 50.0, (1, "a"): 80.0}, 1e3 * 50.0 * (9e-6 - 20e-9)),
    ({(0, "b"): 40.0, (1, "a"): 200.0}, 1e3 * 200.0 * (5e-6 - 20e-9)),
    ({(0, "a"): -200.0, (1, "b"): 40.0}, 1e3 * 200.0 * (5e-6 - 20e-9)),
])
def test_flags_prints_the_largest_hold_move(tmp_path, droops, expected_mv):
    flags_record(tmp_path, 10, 0.4, 0.6, [True, True], droops)
    assert figures(measure.flags(str(tmp_path), VDD))["hold_move_mv"] == pytest.approx(expected_mv, abs=0.01)


@pytest.mark.parametrize("level_a, level_b", [(0.6, 0.4), (0.4, 0.6)])
def test_latch_margin_takes_the_later_trip(tmp_path, level_a, level_b):
    flags_record(tmp_path, 11, level_a, level_b, [True, True])
    result = figures(measure.flags(str(tmp_path), VDD))
    assert result["conv1_latch_margin_us"] == pytest.approx(17 - 6 - 9, abs=0.01)
    assert result["conv2_latch_margin_us"] == pytest.approx(17 - 6 - 9, abs=0.01)


def test_flags_prints_the_pix_rst_edge(tmp_path):
    flags_record(tmp_path, 0, 0.2, 0.2, [False, False])
    result = figures(measure.flags(str(tmp_path), VDD))
    half = PIX_RST_TAU * np.log(2)
    assert result["pix_rst_20ns_v"] == pytest.approx(VDD * (1 - np.exp(-(half + 20e-9) / PIX_RST_TAU)), abs=0.02)
    assert result["pix_rst_200ns_v"] == pytest.approx(VDD, abs=0.02)


def test_flags_fails_on_a_record_cut_short(tmp_path):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    path = tmp_path / "flags.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(30e-6 / STEP)]) + "\n")
    with pytest.raises(measure.MeasureError, match="the deck ran 2"):
        measure.flags(str(tmp_path), VDD)


def test_flags_fails_without_the_conversion_count(tmp_path):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    path = tmp_path / "targets.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(measure.MeasureError, match="conversions N"):
        measure.flags(str(tmp_path), VDD)


@pytest.mark.parametrize("targets", [
    "level_a 0.2\nlevel_b 0.29\nconversions 2\n",
    "pair\nlevel_a 0.2\nlevel_b 0.29\nconversions 2\n",
    "pair 2.5\nlevel_a 0.2\nlevel_b 0.29\nconversions 2\n",
    "pair -1\nlevel_a 0.2\nlevel_b 0.29\nconversions 2\n",
    "pair 7\nlevel_a 0.2 0.4\nlevel_b 0.29 0.4\nconversions 2\n",
    "pair 7\nlevel_b 0.29\nconversions 2\n",
    "pair 7\nlevel_a 0.2\nlevel_b x\nconversions 2\n",
])
def test_flags_fails_without_one_pair(tmp_path, targets):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    (tmp_path / "targets.dat").write_text(targets)
    with pytest.raises(measure.MeasureError):
        measure.flags(str(tmp_path), VDD)


@pytest.mark.parametrize("name", ["xunit.x", "xunit.pwm_b", "xunit.sense_a", "flag", "pix_rst"])
def test_flags_fails_on_a_missing_vector(tmp_path, name):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    waves = measure.load(str(tmp_path / "flags.dat"))
    del waves[name]
    write(tmp_path / "flags.dat", waves)
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.flags(str(tmp_path), VDD)


def test_flags_fails_on_a_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.flags(str(tmp_path), VDD)
    write_unit_targets(tmp_path / "targets.dat", 7, 0.2, 0.29)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.flags(str(tmp_path), VDD)


def test_flags_fails_on_a_garbled_line(tmp_path):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    path = tmp_path / "flags.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.flags(str(tmp_path), VDD)


def test_main_exits_nonzero_without_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "flags"]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert measure.main(["measure.py", "flags"]) == 2


# MISMATCH SAMPLE

def decisions_record(path, levels, offset_a, offset_b, gain, edge_offset):
    """Four decisions and a fifth +60 mV conversion in which VREF sweeps from 0.2 to 0.6 V and back."""
    levels = levels + [(0.46, 0.40)]
    time, ramp, ramp_start, latch, starts = conversion_grid(len(levels))
    columns = {name: np.zeros_like(time) for name in
               ("flag", "xunit.sense_a", "xunit.sense_b", "xunit.pwm_a", "xunit.pwm_b", "xunit.x",
                "xunit.vint", "xunit.dec")}
    vref = np.full_like(time, 0.4)
    sweep = (time >= starts[-1] + 7.5e-6) & (time < starts[-1] + 11.9e-6)
    vref[sweep] = 0.6 - np.abs(0.4 / 2.2e-6 * (time[sweep] - starts[-1] - 9.7e-6))
    for start, (level_a, level_b) in zip(starts, levels):
        span = (time >= start - 6e-6) & (time < start + 14e-6)
        pwm_a = comparator(time, [start], level_a, offset_a)
        pwm_b = comparator(time, [start], level_b, offset_b)
        pulse = (pwm_a > VDD / 2) != (pwm_b > VDD / 2)
        vint = np.cumsum(pulse) * STEP * gain
        vint[time < start] = 0.0
        columns["xunit.sense_a"][span] = level_a
        columns["xunit.sense_b"][span] = level_b
        columns["xunit.pwm_a"] += pwm_a
        columns["xunit.pwm_b"] += pwm_b
        columns["xunit.x"] += np.where(pulse, VDD, 0.0)
        columns["xunit.vint"][span] = vint[span]
        columns["xunit.dec"][span] = np.where(vint[span] > vref[span] + edge_offset, VDD, 0.0)
        columns["flag"][time >= start + 12e-6] = VDD if vint[span][-1] > 0.4 + edge_offset else 0.0
    write(path, {"time": time, "ramp": ramp, "ramp_start": ramp_start, "flag_latch": latch,
                 "vref_sweep": vref, **columns})
    return levels


LEVELS = [(0.43, 0.40), (0.40, 0.43), (0.49, 0.40), (0.40, 0.49)]


@pytest.mark.parametrize("offset_a, offset_b", [(0.008, 0.003), (0.003, 0.008)])
def test_mc_composes_the_threshold(tmp_path, offset_a, offset_b):
    levels = decisions_record(tmp_path / "decisions.dat", LEVELS, offset_a, offset_b, 0.5e-6 / 1.5e-12, 0.02)
    write_targets(tmp_path / "targets.dat", levels, len(levels))
    result = figures(measure.mc(str(tmp_path), VDD))
    difference = 1e3 * (offset_a - offset_b)
    assert result["edge_offset_mv"] == pytest.approx(20, abs=1)
    assert result["threshold_pos_mv"] == pytest.approx(63 - difference, abs=0.3)
    assert result["threshold_neg_mv"] == pytest.approx(63 + difference, abs=0.3)
    assert result["int_gain_v_per_us"] == pytest.approx(0.3333, rel=0.01)
    assert result["all_correct"] == 1


def test_mc_counts_a_wrong_decision(tmp_path):
    gain = 0.35 / 1.8e-6
    levels = decisions_record(tmp_path / "decisions.dat", LEVELS, 0.0, 0.0, gain, 0.0)
    write_targets(tmp_path / "targets.dat", levels, len(levels))
    result = figures(measure.mc(str(tmp_path), VDD))
    assert result["threshold_pos_mv"] == pytest.approx(50e3 * 0.4 / gain * 1e3, abs=0.5)
    assert result["all_correct"] == 0


def test_mc_fails_when_levels_and_conversions_disagree(tmp_path):
    levels = decisions_record(tmp_path / "decisions.dat", LEVELS[:3], 0.0, 0.0, 0.5e-6 / 1.5e-12, 0.0)
    write_targets(tmp_path / "targets.dat", levels + [(0.4, 0.4)], len(levels) + 1)
    with pytest.raises(measure.MeasureError):
        measure.mc(str(tmp_path), VDD)


def test_targets_of_unequal_length_fail(tmp_path):
    (tmp_path / "targets.dat").write_text("level_a 0.2 0.3\nlevel_b 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.load_targets(str(tmp_path / "targets.dat"))


def test_a_broken_sequence_fails(tmp_path):
    flags_record(tmp_path, 7, 0.2, 0.29, [True, True])
    waves = measure.load(str(tmp_path / "flags.dat"))
    time = waves["time"]
    waves["ramp_start"][(time > 36.5e-6) & (time < 39.5e-6)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.conversions(waves, VDD)


# RAMP LOADING

@pytest.mark.parametrize("dark_extra, bright_extra", [(0.0, 40e-9), (40e-9, 0.0)])
def test_ramp_load_compares_the_two_conversions(tmp_path, dark_extra, bright_extra):
    time, ramp, ramp_start, latch, starts = conversion_grid(2)
    x = np.zeros_like(time)
    neighbour = np.zeros_like(time)
    for start, extra, level in zip(starts, (dark_extra, bright_extra), (0.6, 0.2)):
        x += window(time, start + 1.0e-6, start + 1.6e-6 + extra)
        neighbour[time >= start - 2e-6] = level
    columns = {"time": time, "ramp": ramp, "ramp_start": ramp_start, "flag_latch": latch, "xcol.xarray.xu0.x": x,
               "xcol.xarray.xu0.sense_a": np.full_like(time, 0.23), "xcol.xarray.xu0.sense_b": np.full_like(time, 0.20),
               "xcol.xarray.xu1.sense_a": neighbour}
    write(tmp_path / "ramp_load.dat", columns)
    result = figures(measure.ramp_load(str(tmp_path), VDD))
    assert result["pair_difference_mv"] == pytest.approx(2.0, abs=0.3)
    assert result["dark_width_mv"] == pytest.approx(30 + 1e3 * SLOPE * dark_extra, abs=0.3)
    assert result["bright_width_mv"] == pytest.approx(30 + 1e3 * SLOPE * bright_extra, abs=0.3)
    assert result["dark_neighbour_mv"] == pytest.approx(600)
    assert result["bright_neighbour_mv"] == pytest.approx(200)


def test_ramp_load_needs_two_conversions(tmp_path):
    time, ramp, ramp_start, latch, starts = conversion_grid(1)
    columns = {"time": time, "ramp": ramp, "ramp_start": ramp_start, "flag_latch": latch,
               "xcol.xarray.xu0.x": window(time, starts[0] + 1.0e-6, starts[0] + 1.6e-6),
               "xcol.xarray.xu0.sense_a": np.full_like(time, 0.23), "xcol.xarray.xu0.sense_b": np.full_like(time, 0.20),
               "xcol.xarray.xu1.sense_a": np.full_like(time, 0.6)}
    write(tmp_path / "ramp_load.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.ramp_load(str(tmp_path), VDD)


# STANDBY

def standby_record(directory, flag_seen, sign_seen, tau=0.5e-6, pd_falls=True):
    """A unit asleep from power-up, PD falling at 10.5 us and its bias line settling from VDD with tau,
    then one conversion of the pair (0.29, 0.2) from 15.5 us."""
    time = np.arange(0, 35.6e-6, STEP)
    begin = 15.5e-6
    start = begin + 6e-6
    ramp = np.full_like(time, 0.15)
    running = (time >= start) & (time < begin + 18e-6)
    ramp[running] = np.minimum(0.15 + SLOPE * (time[running] - start), 0.65)
    vbp = np.full_like(time, VDD)
    if pd_falls:
        waking = time >= 10.5e-6
        vbp[waking] = 0.7 + (VDD - 0.7) * np.exp(-(time[waking] - 10.5e-6) / tau)
    columns = {"time": time, "ramp": ramp, "ramp_start": window(time, start, begin + 18e-6),
               "flag_latch": window(time, 0, 1.2e-6) + window(time, begin + 17e-6, begin + 18e-6),
               "pix_rst": window(time, 0, begin + 2e-6), "pd": window(time, 0, 10.5e-6 if pd_falls else 40e-6),
               "flag": np.where(time >= begin + 17e-6, VDD if flag_seen else 0.0, 0.0),
               "sign": np.where(time >= begin + 17e-6, VDD if sign_seen else 0.0, 0.0), "ibias": vbp}
    for side, level in zip("ab", (0.29, 0.2)):
        columns[f"xunit.sense_{side}"] = np.full_like(time, level)
        columns[f"xunit.pwm_{side}"] = comparator(time, [start], level)
    columns["xunit.x"] = np.where((columns["xunit.pwm_a"] > VDD / 2) != (columns["xunit.pwm_b"] > VDD / 2), VDD, 0.0)
    write(os.path.join(directory, "standby.dat"), columns)
    write_unit_targets(os.path.join(directory, "targets.dat"), 5, 0.29, 0.2, conversions=1)


@pytest.mark.parametrize("flag_seen, sign_seen, wrong", [(True, True, 0), (True, False, 1), (False, True, 1),
                                                         (False, False, 1)])
def test_standby_judges_the_conversion_after_the_wake(tmp_path, flag_seen, sign_seen, wrong):
    standby_record(tmp_path, flag_seen, sign_seen)
    result = figures(measure.standby(str(tmp_path), VDD))
    assert result["wake_wrong"] == wrong
    assert result["wake_width_us"] == pytest.approx(1.8, abs=0.01)


@pytest.mark.parametrize("tau", [0.4e-6, 0.8e-6])
def test_standby_times_the_wake(tmp_path, tau):
    standby_record(tmp_path, True, True, tau=tau)
    result = figures(measure.standby(str(tmp_path), VDD))
    assert result["unit_wake_us"] == pytest.approx(1e6 * tau * np.log(1100), abs=0.01)
    assert result["wake_to_ramp_us"] == pytest.approx(21.5 - 10.5, abs=0.01)


def test_standby_fails_without_a_wake(tmp_path):
    standby_record(tmp_path, True, True, pd_falls=False)
    with pytest.raises(measure.MeasureError, match="no wake"):
        measure.standby(str(tmp_path), VDD)
