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


def flags_record(directory, pairs, flags_seen, droop=0.0):
    """Two conversions; droop (V/s) lowers every sense node from the first ramp start on."""
    time, ramp, ramp_start, latch, starts = conversion_grid(2)
    fall = droop * np.clip(time - starts[0], 0, None)
    columns = {"time": time, "ramp": ramp, "ramp_start": ramp_start, "flag_latch": latch,
               "pix_rst": pix_rst_line(time, 2)}
    for unit, ((level_a, level_b), seen) in enumerate(zip(pairs, flags_seen)):
        pwm_a = comparator(time, starts, level_a)
        pwm_b = comparator(time, starts, level_b)
        prefix = f"xcol.xu{unit}."
        columns[f"flag{unit}"] = np.full_like(time, VDD if seen else 0.0)
        columns[prefix + "sense_a"] = level_a - fall
        columns[prefix + "sense_b"] = level_b - fall
        columns[prefix + "pwm_a"] = pwm_a
        columns[prefix + "pwm_b"] = pwm_b
        columns[prefix + "x"] = np.where((pwm_a > VDD / 2) != (pwm_b > VDD / 2), VDD, 0.0)
    write(os.path.join(directory, "flags.dat"), columns)
    write_targets(os.path.join(directory, "targets.dat"), pairs, 2)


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

PAIRS = [(0.2, 0.29), (0.4, 0.4), (0.6, 0.4)]


def test_flags_counts_wrong_flags(tmp_path):
    flags_record(tmp_path, PAIRS, [True, False, True])
    result = figures(measure.flags(str(tmp_path), VDD))
    assert result["wrong_flags"] == 0
    assert result["conv2_pair0_width_us"] == pytest.approx(1.8, abs=0.01)
    assert result["conv1_pair2_width_us"] == pytest.approx(4.0, abs=0.01)
    assert result["conv2_pair0_slope_mv_per_us"] == pytest.approx(50, rel=0.01)
    assert result["conv1_pair1_va_mv"] == pytest.approx(400)

    flags_record(tmp_path, PAIRS, [True, True, False])
    assert figures(measure.flags(str(tmp_path), VDD))["wrong_flags"] == 4


def test_flags_prints_the_largest_hold_move(tmp_path):
    flags_record(tmp_path, PAIRS, [True, False, True])
    assert figures(measure.flags(str(tmp_path), VDD))["hold_move_mv"] == pytest.approx(0, abs=1e-6)
    flags_record(tmp_path, PAIRS, [True, False, True], droop=100.0)
    waves = measure.load(str(tmp_path / "flags.dat"))
    (start, latch_rise, _), _ = measure.conversions(waves, VDD)
    latest = max(measure.first_crossing(waves["time"], waves[f"xcol.xu{unit}.pwm_{side}"], VDD / 2, -1, start, latch_rise)
                 for unit in range(len(PAIRS)) for side in "ab")
    expected = 100.0 * (latest - 10e-9 - start - 10e-9)
    assert figures(measure.flags(str(tmp_path), VDD))["hold_move_mv"] == pytest.approx(1e3 * expected, rel=0.01)


def test_flags_prints_the_pix_rst_edge(tmp_path):
    flags_record(tmp_path, PAIRS, [True, False, True])
    result = figures(measure.flags(str(tmp_path), VDD))
    half = PIX_RST_TAU * np.log(2)
    assert result["pix_rst_20ns_v"] == pytest.approx(VDD * (1 - np.exp(-(half + 20e-9) / PIX_RST_TAU)), abs=0.02)
    assert result["pix_rst_200ns_v"] == pytest.approx(VDD, abs=0.02)


def test_flags_fails_on_a_record_cut_short(tmp_path):
    flags_record(tmp_path, PAIRS, [True, False, True])
    path = tmp_path / "flags.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(30e-6 / STEP)]) + "\n")
    with pytest.raises(measure.MeasureError, match="the deck ran 2"):
        measure.flags(str(tmp_path), VDD)


def test_flags_fails_without_the_conversion_count(tmp_path):
    flags_record(tmp_path, PAIRS, [True, False, True])
    path = tmp_path / "targets.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(measure.MeasureError, match="conversions N"):
        measure.flags(str(tmp_path), VDD)


@pytest.mark.parametrize("pairs", [[(0.6, 0.4), (0.3, 0.3)], [(0.3, 0.3), (0.4, 0.6)]])
def test_latch_margin_takes_the_latest_trip(tmp_path, pairs):
    flags_record(tmp_path, pairs, [True, False])
    result = figures(measure.flags(str(tmp_path), VDD))
    assert result["conv1_latch_margin_us"] == pytest.approx(17 - 6 - 9, abs=0.01)


def test_flags_fails_on_a_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.flags(str(tmp_path), VDD)


def test_flags_fails_on_a_garbled_line(tmp_path):
    flags_record(tmp_path, PAIRS, [True, False, True])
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
    flags_record(tmp_path, PAIRS, [True, False, True])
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
