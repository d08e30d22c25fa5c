import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

from test_measure import SLOPE, STEP, VDD, window, write, write_targets  # noqa: E402

ARRAY = "xcol.xarray."


def bowed_delay(level, bow):
    """Time from ramp start to the ramp reaching level, with a parabolic bow of size bow over 0.2 to 0.6 V."""
    return (level - 0.15) / SLOPE + bow * (((level - 0.4) / 0.2) ** 2 - 1.5625)


def sequence(count, stop=None):
    """Time, RAMP_START, FLAG_LATCH, PIX_RST and the ramp starts of count conversions from 1.5 us."""
    end = 1.5e-6 + 20e-6 * count + 0.1e-6 if stop is None else stop
    time = np.arange(7e-6, end, STEP)
    ramp_start = np.zeros_like(time)
    latch = np.zeros_like(time)
    pix_rst = np.zeros_like(time)
    starts = []
    for number in range(count):
        begin = 1.5e-6 + 20e-6 * number
        starts.append(begin + 6e-6)
        ramp_start += window(time, begin + 6e-6, begin + 18e-6)
        latch += window(time, begin + 17e-6, begin + 18e-6)
        if number:
            pix_rst += window(time, begin, begin + 2e-6)
    return time, ramp_start, latch, pix_rst, starts


def ramp_line(time, starts, bows):
    ramp = np.full_like(time, 0.15)
    levels = np.linspace(0.15, 0.7, 2000)
    for start, bow in zip(starts, bows):
        running = (time >= start) & (time < start + 12e-6)
        ramp[running] = np.interp(time[running] - start, bowed_delay(levels, bow), levels)
    return ramp


def output(time, falls, rises=()):
    """A comparator output high from the record's start, falling and rising at the given moments."""
    pwm = np.full_like(time, VDD)
    for moment in sorted(list(falls) + list(rises)):
        pwm[time >= moment] = 0.0 if moment in falls else VDD
    return pwm


def figures(printed):
    return dict(printed)


# COLUMN FLAGS

PAIRS = [(0.2, 0.29), (0.4, 0.4), (0.6, 0.4)]


# PD is high from 19.6 to 20.5 us, between the conversions, and the bias lines settle from VDD after it with
# these time constants, so each comes within 1 mV of its final level tau ln(1100) after PD falls.
PD_FALL = 20.5e-6
WAKE_TAUS = {"xcol.xarray.xu0.vbp": 0.5e-6, "xcol.xgen.vbpr": 0.25e-6}


def bias_line(time, tau):
    line = np.where(time < 19.6e-6, 0.7, VDD)
    waking = time >= PD_FALL
    line[waking] = 0.7 + (VDD - 0.7) * np.exp(-(time[waking] - PD_FALL) / tau)
    return line


def flags_record(directory, flags_seen, bows=(0.0, 0.0), extra=None, pairs=PAIRS, signs_seen=None):
    """extra maps (conversion, unit, side) to a list of (fall, rise) moments after the trip, in s. SIGN is
    right in every unit unless signs_seen gives each unit's level."""
    extra = extra or {}
    time, ramp_start, latch, pix_rst, starts = sequence(2)
    columns = {"time": time, "ramp": ramp_line(time, starts, bows), "ramp_start": ramp_start, "flag_latch": latch,
               "pix_rst": pix_rst, "pd": window(time, 19.6e-6, PD_FALL)}
    for node, tau in WAKE_TAUS.items():
        columns[node] = bias_line(time, tau)
    for unit, (levels, seen) in enumerate(zip(pairs, flags_seen)):
        sign = levels[0] > levels[1] if signs_seen is None else signs_seen[unit]
        columns[f"sign{unit}"] = np.full_like(time, VDD if sign else 0.0)
        prefix = f"{ARRAY}xu{unit}."
        outputs = []
        for side, level in zip("ab", levels):
            falls, rises = [], []
            for number, (start, bow) in enumerate(zip(starts, bows)):
                trip = start + bowed_delay(level, bow)
                falls.append(trip)
                rises.append(start + 12e-6)
                for fall, rise in extra.get((number, unit, side), []):
                    rises.append(trip + rise)
                    falls.append(trip + fall)
            outputs.append(output(time, falls, rises))
            columns[prefix + f"pwm_{side}"] = outputs[-1]
            columns[prefix + f"sense_{side}"] = np.full_like(time, level)
        columns[prefix + "x"] = np.where((outputs[0] > VDD / 2) != (outputs[1] > VDD / 2), VDD, 0.0)
        columns[f"flag{unit}"] = np.full_like(time, VDD if seen else 0.0)
    write(os.path.join(directory, "column_flags.dat"), columns)
    write_targets(os.path.join(directory, "targets.dat"), pairs, 2)


def test_column_flags_times_the_wake(tmp_path):
    flags_record(tmp_path, [True, False, True])
    result = figures(measure.column_flags(str(tmp_path), VDD))
    assert result["unit_wake_us"] == pytest.approx(0.5 * np.log(1100), abs=0.01)
    assert result["ramp_gen_wake_us"] == pytest.approx(0.25 * np.log(1100), abs=0.01)
    assert result["wake_to_ramp_us"] == pytest.approx(27.5 - 20.5, abs=0.01)


def test_column_flags_fails_without_a_wake(tmp_path):
    flags_record(tmp_path, [True, False, True])
    waves = measure.load(str(tmp_path / "column_flags.dat"))
    waves["pd"][:] = 0.0
    write(tmp_path / "column_flags.dat", waves)
    with pytest.raises(measure.MeasureError, match="no wake"):
        measure.column_flags(str(tmp_path), VDD)


@pytest.mark.parametrize("signs_seen, wrong", [([False, False, True], 0), ([True, False, True], 2),
                                               ([False, True, True], 0), ([True, True, False], 4)])
def test_column_flags_counts_wrong_signs_where_flagged(tmp_path, signs_seen, wrong):
    # Units 0 and 2 are flagged: (0.2, 0.29) wants SIGN 0 and (0.6, 0.4) SIGN 1; unit 1 is equal and unflagged.
    # A wrong SIGN counts once in each of the two conversions.
    flags_record(tmp_path, [True, False, True], signs_seen=signs_seen)
    result = figures(measure.column_flags(str(tmp_path), VDD))
    assert result["wrong_signs"] == wrong


def test_column_flags_counts_flags_and_slopes(tmp_path):
    flags_record(tmp_path, [True, False, True])
    result = figures(measure.column_flags(str(tmp_path), VDD))
    assert result["wrong_flags"] == 0
    assert result["conv2_pair0_width_us"] == pytest.approx(1.8, abs=0.01)
    assert result["conv1_pair2_slope_mv_per_us"] == pytest.approx(50, rel=0.01)
    assert result["slope_min_mv_per_us"] == pytest.approx(50, rel=0.01)
    assert result["ramp_inl_pct"] == pytest.approx(0, abs=0.01)
    assert result["latch_margin_us"] == pytest.approx(17 - 6 - 9, abs=0.01)

    flags_record(tmp_path, [True, True, False])
    assert figures(measure.column_flags(str(tmp_path), VDD))["wrong_flags"] == 4


@pytest.mark.parametrize("bows", [(60e-9, 30e-9), (30e-9, 60e-9)])
def test_ramp_inl_takes_the_worse_conversion(tmp_path, bows):
    flags_record(tmp_path, [True, False, True], bows=bows)
    result = figures(measure.column_flags(str(tmp_path), VDD))
    # A bow b over 41 evenly spaced levels leaves 0.65 b after the best-fit line.
    assert result["ramp_inl_pct"] == pytest.approx(100 * 0.65 * 60e-9 / 8e-6, rel=0.02)
    assert result["conv1_ramp_inl_pct"] == pytest.approx(100 * 0.65 * bows[0] / 8e-6, rel=0.02)


@pytest.mark.parametrize("late", [0, 1])
def test_latch_margin_takes_the_final_trip_of_either_conversion(tmp_path, late):
    # The dark comparator turns back 20 ns after its trip and trips again 320 ns after it.
    extra = {(late, 2, "a"): [(320e-9, 20e-9)]}
    flags_record(tmp_path, [True, False, True], extra=extra)
    result = figures(measure.column_flags(str(tmp_path), VDD))
    assert result["latch_margin_us"] == pytest.approx(2 - 0.32, abs=0.01)
    assert result[f"conv{2 - late}_latch_margin_us"] == pytest.approx(2, abs=0.01)


def test_a_trip_after_the_latch_gives_a_negative_margin(tmp_path):
    flags_record(tmp_path, [True, False, True], pairs=[(0.2, 0.29), (0.4, 0.4), (0.705, 0.4)])
    result = figures(measure.column_flags(str(tmp_path), VDD))
    assert result["latch_margin_us"] == pytest.approx(11 - 11.1, abs=0.01)
    assert result["conv1_pair2_missing_trips"] == 1


def test_column_flags_fails_when_a_comparator_never_trips(tmp_path):
    flags_record(tmp_path, [True, False, True])
    waves = measure.load(str(tmp_path / "column_flags.dat"))
    waves[f"{ARRAY}xu1.pwm_b"][:] = VDD
    write(tmp_path / "column_flags.dat", waves)
    with pytest.raises(measure.MeasureError, match="never trips"):
        measure.column_flags(str(tmp_path), VDD)


def test_column_flags_fails_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.column_flags(str(tmp_path), VDD)
    flags_record(tmp_path, [True, False, True])
    path = tmp_path / "column_flags.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.column_flags(str(tmp_path), VDD)


# COLUMN CROWD

CROWD_STEP = 2e-9
RAMP_START = 7.5e-6
PAIR_LEVELS = [(0.43, 0.37), (0.432, 0.368), (0.262, 0.198)]
NEIGHBOURS = {"dark": 0.6, "low": 0.37, "high": 0.425, "bright": 0.2}
# Units that hold a pair in each column; the dark column is the reference of every case.
PAIR_UNITS = {"dark": (0, 1, 2), "low": (0, 1), "high": (0, 1), "bright": (2,)}


def trip(level):
    return RAMP_START + (level - 0.15) / SLOPE


def crowd_record(directory, changes, glitch=None, dip=0.0, end=15e-6):
    """One record a column. changes maps (column, unit) to a delay of that pair's A trip; glitch names a
    column whose unit 5 turns back."""
    time = np.arange(7e-6, end, CROWD_STEP)
    ramp = np.where(time < RAMP_START, 0.15, 0.15 + SLOPE * (time - RAMP_START))
    for column, neighbour in NEIGHBOURS.items():
        columns = {"time": time, "ramp_start": window(time, RAMP_START, 19.5e-6)}
        array = "xcol.xarray."
        line = ramp.copy()
        if column == "low":
            line -= dip * np.exp(-(((time - trip(0.37)) / 20e-9) ** 2))
        columns["ramp"] = line
        for unit in range(12):
            levels = PAIR_LEVELS[unit] if unit in PAIR_UNITS[column] else (neighbour, neighbour)
            outputs = []
            for side, level in zip("ab", levels):
                moment = trip(level) + (changes.get((column, unit), 0.0) if side == "a" else 0.0)
                if column == glitch and unit == 5:
                    pwm = output(time, [moment, moment + 40e-9], [moment + 20e-9])
                else:
                    pwm = output(time, [moment])
                outputs.append(pwm)
                columns[f"{array}xu{unit}.pwm_{side}"] = pwm
                if unit < 4:
                    columns[f"{array}xu{unit}.sense_{side}"] = np.full_like(time, level)
            if unit < 3:
                columns[f"{array}xu{unit}.x"] = np.where((outputs[0] > VDD / 2) != (outputs[1] > VDD / 2), VDD, 0.0)
        write(os.path.join(directory, f"{column}.dat"), columns)


@pytest.mark.parametrize("low, high, pair1, bright", [(40e-9, 20e-9, -30e-9, 10e-9), (20e-9, -40e-9, 30e-9, 10e-9),
                                                       (10e-9, 20e-9, -30e-9, -60e-9)])
def test_column_crowd_takes_the_worst_case(tmp_path, low, high, pair1, bright):
    crowd_record(tmp_path, {("low", 0): low, ("high", 0): high, ("low", 1): pair1, ("bright", 2): bright})
    result = figures(measure.column_crowd(str(tmp_path), VDD))
    assert result["pair0_beside_370_error_mv"] == pytest.approx(1e3 * SLOPE * abs(low), abs=0.05)
    assert result["pair0_beside_425_error_mv"] == pytest.approx(1e3 * SLOPE * abs(high), abs=0.05)
    assert result["pair1_beside_370_error_mv"] == pytest.approx(1e3 * SLOPE * abs(pair1), abs=0.05)
    assert result["pair2_beside_200_error_mv"] == pytest.approx(1e3 * SLOPE * abs(bright), abs=0.05)
    assert result["pair2_beside_200_dark_width_mv"] == pytest.approx(64, abs=0.1)
    worst = max(abs(low), abs(high), abs(pair1), abs(bright))
    assert result["crowd_error_mv"] == pytest.approx(1e3 * SLOPE * worst, abs=0.05)
    assert result["pair0_beside_370_dark_width_mv"] == pytest.approx(60, abs=0.1)
    assert result["pair1_beside_370_dark_width_mv"] == pytest.approx(64, abs=0.1)
    assert result["pair0_beside_370_slope_mv_per_us"] == pytest.approx(50, rel=0.01)
    assert result["crowd_transitions"] == 1
    assert result["dark_transitions"] == 1


@pytest.mark.parametrize("glitch", ["low", "high", "bright"])
def test_column_crowd_counts_a_comparator_turned_back(tmp_path, glitch):
    crowd_record(tmp_path, {}, glitch=glitch)
    result = figures(measure.column_crowd(str(tmp_path), VDD))
    assert result["crowd_transitions"] == 3
    assert result[f"{glitch}_transitions"] == 3
    for column in ("low", "high", "bright"):
        if column != glitch:
            assert result[f"{column}_transitions"] == 1
    assert result["crowd_error_mv"] == pytest.approx(0, abs=0.05)


def test_column_crowd_prints_the_dip(tmp_path):
    crowd_record(tmp_path, {}, dip=5e-3)
    result = figures(measure.column_crowd(str(tmp_path), VDD))
    assert result["low_ramp_dip_mv"] == pytest.approx(5, abs=0.1)
    assert result["high_ramp_dip_mv"] == pytest.approx(0, abs=0.01)


def test_column_crowd_fails_on_a_record_cut_short(tmp_path):
    crowd_record(tmp_path, {}, end=trip(0.432) + 0.3e-6)
    with pytest.raises(measure.MeasureError, match="record ends"):
        measure.column_crowd(str(tmp_path), VDD)


def test_column_crowd_fails_when_a_pair_never_trips(tmp_path):
    crowd_record(tmp_path, {("high", 0): 20e-6})
    with pytest.raises(measure.MeasureError, match="never trips"):
        measure.column_crowd(str(tmp_path), VDD)


def test_column_crowd_fails_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.column_crowd(str(tmp_path), VDD)
    crowd_record(tmp_path, {})
    path = tmp_path / "high.dat"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.column_crowd(str(tmp_path), VDD)


# CONVERSION SPACING

def spaced_sequence(gap_cycles):
    """RAMP_START and FLAG_LATCH of two conversions whose cycles 0 lie gap_cycles apart."""
    time = np.arange(0, 1.5e-6 + 1e-6 * gap_cycles + 20.1e-6, STEP)
    ramp_start = np.zeros_like(time)
    latch = np.zeros_like(time)
    for begin in (1.5e-6, 1.5e-6 + 1e-6 * gap_cycles):
        ramp_start += window(time, begin + 6e-6, begin + 18e-6)
        latch += window(time, begin + 17e-6, begin + 18e-6)
    return {"time": time, "ramp_start": ramp_start, "flag_latch": latch}


@pytest.mark.parametrize("gap_cycles", [20, 25, 26, 31])
def test_conversions_follow_every_20_or_after_a_wait_25_cycles_or_more(gap_cycles):
    found = measure.conversions(spaced_sequence(gap_cycles), VDD)
    assert len(found) == 2
    assert found[1][0] - found[0][0] == pytest.approx(1e-6 * gap_cycles, abs=2 * STEP)


@pytest.mark.parametrize("gap_cycles", [19, 23, 24, 25.5])
def test_conversions_at_another_spacing_fail(gap_cycles):
    with pytest.raises(measure.MeasureError, match="apart"):
        measure.conversions(spaced_sequence(gap_cycles), VDD)
