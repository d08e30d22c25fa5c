import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

LEVELS_MV = [200, 250, 300, 350, 400, 450, 500, 550, 600]


# RECORDS

def write_post(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def inl_lines(levels):
    chains = [f"xu{unit}_{side}" for unit in range(5) for side in "ab"][:len(levels)]
    lines = []
    for chain, level in zip(chains, levels):
        lines += [f"{chain}_held_mv = {level}", f"{chain}_width_us = {(level - 150) / 50}",
                  f"{chain}_delay_ns = 80"]
    return lines + ["inl_ns = 12", "inl_pct = 0.15"]


def write_samples(spec, count):
    for number in range(1, count + 1):
        write_post(os.path.join(spec, "mc", f"ss_cold_sample_{number}", "post.log"),
                   ["offset_a_minus_b_mv = -1", f"threshold_pos_mv = {60 + number}",
                    f"threshold_neg_mv = {100 - number}", "all_correct = 1"])


# POST.LOG

def test_post_figures(tmp_path):
    path = tmp_path / "post.log"
    write_post(path, ["inl_ns = 36.3505", "", "gain_us_per_v = 2.04849e+01", "vsd_held_0p2 = -0.5"])
    assert plots.read_post(path) == {"inl_ns": 36.3505, "gain_us_per_v": 20.4849, "vsd_held_0p2": -0.5}


@pytest.mark.parametrize("lines", [["inl_ns = 3", "inl_pct 0.4"], ["inl_pct = 0.4x"], ["inl_pct = nan"],
                                   ["inl_pct = 0.4", "inl_pct = 0.5"], [""]])
def test_post_garbled(tmp_path, lines):
    path = tmp_path / "post.log"
    write_post(path, lines)
    with pytest.raises(plots.PlotError):
        plots.read_post(path)


def test_post_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_post(tmp_path / "post.log")


# INL

def test_inl_curve_sorted_by_level(tmp_path):
    path = tmp_path / "post.log"
    write_post(path, inl_lines(list(reversed(LEVELS_MV))))
    held, width, inl_pct = plots.inl_curve(path)
    assert list(held) == LEVELS_MV
    assert width[0] == pytest.approx(1.0) and width[-1] == pytest.approx(9.0)
    assert inl_pct == 0.15


def test_residual_against_best_fit():
    residual = plots.best_fit_residual(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 0.0]))
    assert residual == pytest.approx([-1 / 3, 2 / 3, -1 / 3])


def test_inl_curve_short_or_incomplete(tmp_path):
    path = tmp_path / "post.log"
    write_post(path, inl_lines(LEVELS_MV[:8]))
    with pytest.raises(plots.PlotError, match="8 chains"):
        plots.inl_curve(path)
    write_post(path, [line for line in inl_lines(LEVELS_MV) if not line.startswith("xu2_a_width")])
    with pytest.raises(plots.PlotError, match="xu2_a_width_us"):
        plots.inl_curve(path)
    write_post(path, [line for line in inl_lines(LEVELS_MV) if not line.startswith("inl_pct")])
    with pytest.raises(plots.PlotError, match="inl_pct"):
        plots.inl_curve(path)


# MISMATCH SAMPLES

def test_thresholds_in_sample_order(tmp_path):
    write_samples(tmp_path, 40)
    positive, negative = plots.mc_thresholds(tmp_path)
    assert list(positive) == [60 + number for number in range(1, 41)]
    assert list(negative) == [100 - number for number in range(1, 41)]


def test_thresholds_missing_sample(tmp_path):
    write_samples(tmp_path, 39)
    with pytest.raises(plots.PlotError, match="expected 1 to 40"):
        plots.mc_thresholds(tmp_path)
    write_samples(tmp_path, 40)
    os.remove(tmp_path / "mc" / "ss_cold_sample_17" / "post.log")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.mc_thresholds(tmp_path)


def test_flag_share_both_polarities():
    positive, negative = np.array([50.0, 70.0]), np.array([60.0, 80.0])
    share = plots.flag_share(positive, negative, [-85, -70, -55, 0, 40, 60, 75])
    assert list(share) == [1.0, 0.5, 0.0, 0.0, 0.0, 0.5, 1.0]


# SUPPLY RECORD

def write_supply(path, time, branch):
    with open(path, "w") as handle:
        handle.write(" time vsupply#branch\n")
        for moment, value in zip(time, branch):
            handle.write(f" {moment:.10e} {value:.10e}\n")


def test_supply_window_and_mean(tmp_path):
    path = tmp_path / "supply.dat"
    time = np.arange(0, 51) * 1e-6
    write_supply(path, time, -(10 + 0.1 * 1e6 * time) * 1e-6)
    moments, current = plots.supply_window(path, 21.5, 41.5)
    assert moments[0] == 0 and moments[-1] == pytest.approx(20)
    assert current[0] == pytest.approx(12.15) and current[-1] == pytest.approx(14.15)
    assert plots.time_mean(moments, current) == pytest.approx(13.15)


def test_supply_short_or_garbled(tmp_path):
    path = tmp_path / "supply.dat"
    write_supply(path, np.arange(0, 41) * 1e-6, np.full(41, -1e-5))
    with pytest.raises(plots.PlotError, match="spans"):
        plots.supply_window(path, 21.5, 41.5)
    with open(path, "a") as handle:
        handle.write(" 4.1e-05 -1.0e-05x\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.supply_window(path, 21.5, 41.5)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.supply_window(tmp_path / "none.dat", 21.5, 41.5)


# THRESHOLDS AT THE CORNERS

def write_thresholds(tmp_path, unit, column):
    for number, corner in enumerate(plots.CORNERS):
        write_post(os.path.join(tmp_path, "unit", "model", corner, "command.log"),
                   [f"unit_threshold_pos_mv = {unit + number}", f"unit_threshold_neg_mv = {unit - number}"])
        write_post(os.path.join(tmp_path, "column", "column_threshold", corner, "command.log"),
                   [f"threshold_pos_mv = {column - number}", f"threshold_neg_mv = {column + number}"])


def test_corner_thresholds_by_corner_and_polarity(tmp_path):
    write_thresholds(tmp_path, 64, 59)
    unit, column = plots.corner_thresholds(tmp_path / "unit", tmp_path / "column")
    assert unit["tt"] == (64, 64) and unit["fs_hot"] == (67, 61)
    assert column["ss_cold"] == (58, 60) and column["ff_hot"] == (57, 61)


def test_corner_thresholds_missing_or_incomplete(tmp_path):
    write_thresholds(tmp_path, 64, 59)
    os.remove(os.path.join(tmp_path, "column", "column_threshold", "ff_hot", "command.log"))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.corner_thresholds(tmp_path / "unit", tmp_path / "column")
    write_post(os.path.join(tmp_path, "column", "column_threshold", "ff_hot", "command.log"), ["threshold_pos_mv = 60"])
    with pytest.raises(plots.PlotError, match="no figure threshold_neg_mv"):
        plots.corner_thresholds(tmp_path / "unit", tmp_path / "column")


def write_vref_thresholds(tmp_path):
    for number, corner in enumerate(plots.CORNERS):
        write_post(os.path.join(tmp_path, "column", "column_threshold", corner, "command.log"),
                   [f"threshold_pos_mv{suffix} = {150 * vref + number}" for vref, suffix in plots.VREFS]
                   + [f"threshold_neg_mv{suffix} = {150 * vref - number}" for vref, suffix in plots.VREFS])
    write_post(os.path.join(tmp_path, "unit", "model", "tt", "command.log"),
               [f"model_threshold_{side}_mv_vref{name} = {value}" for side in ("pos", "neg")
                for name, value in (("0p2", 31), ("0p4", 61), ("0p6", 91))])


def test_vref_thresholds_by_corner_vref_and_polarity(tmp_path):
    write_vref_thresholds(tmp_path)
    column, model = plots.vref_thresholds(tmp_path / "unit", tmp_path / "column")
    assert column["tt"] == [(30, 30), (60, 60), (90, 90)]
    assert column["fs_hot"][0] == (33, 27) and column["ss_cold"][2] == (91, 89)
    assert model == [(31, 31), (61, 61), (91, 91)]


def test_vref_thresholds_missing_figure(tmp_path):
    write_vref_thresholds(tmp_path)
    write_post(os.path.join(tmp_path, "column", "column_threshold", "ff_hot", "command.log"), ["threshold_pos_mv = 60"])
    with pytest.raises(plots.PlotError, match="no figure threshold_pos_mv_vref0p2"):
        plots.vref_thresholds(tmp_path / "unit", tmp_path / "column")


# CROWD RECORD

CROWD_NAMES = ["ramp_start", plots.CROWD_RAMP, plots.CROWD_COMPARATOR, plots.CROWD_PAIR + "pwm_b",
               plots.CROWD_PAIR + "x"]


def write_crowd(path, vdd=1.8, trip=8.0e-6, dip_mv=3.0):
    """A ramp at 50 mV/us from 7.5 us with a dip of dip_mv at the trip, recovering over 100 ns."""
    time = np.arange(7.0e-6, 9.0e-6, 1e-9)
    ramp = 0.15 + 0.05e6 * np.clip(time - 7.5e-6, 0, None)
    after = time - trip
    ramp -= 1e-3 * dip_mv * np.where(after >= 0, np.exp(-np.clip(after, 0, None) / 100e-9), 0)
    columns = {"ramp_start": np.where(time > 7.5e-6, vdd, 0.0), plots.CROWD_RAMP: ramp,
               plots.CROWD_COMPARATOR: np.where(time < trip, vdd, 0.0),
               plots.CROWD_PAIR + "pwm_b": np.where(time < trip - 40e-9, vdd, 0.0),
               plots.CROWD_PAIR + "x": np.where(time >= trip - 40e-9, vdd, 0.0)}
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(CROWD_NAMES) + "\n")
        for row, moment in enumerate(time):
            handle.write(f" {moment:.10e} " + " ".join(f"{columns[name][row]:.10e}" for name in CROWD_NAMES) + "\n")


def test_crowd_window_centred_on_the_trip(tmp_path):
    path = tmp_path / "column_crowd.dat"
    write_crowd(path, dip_mv=3.0)
    window = plots.crowd_window(path, 1.8)
    assert window["time_ns"][0] == pytest.approx(-300, abs=1.5) and window["time_ns"][-1] == pytest.approx(600, abs=1.5)
    assert np.min(window["ramp_mv"]) == pytest.approx(-3.0, abs=0.05)
    assert np.max(np.abs(window["ramp_mv"][window["time_ns"] < -1])) < 0.01
    assert window["x"][np.searchsorted(window["time_ns"], -20)] == pytest.approx(1.8)
    assert window["pwm_b"][np.searchsorted(window["time_ns"], -20)] == pytest.approx(0.0)


def test_crowd_window_short_or_missing(tmp_path):
    path = tmp_path / "column_crowd.dat"
    write_crowd(path, trip=8.8e-6)
    with pytest.raises(plots.PlotError, match="does not span"):
        plots.crowd_window(path, 1.8)
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.crowd_window(tmp_path / "none.dat", 1.8)


# COMMAND

def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert plots.main(["plots.py", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_command_fails_without_the_supply_record(tmp_path, capsys):
    spec = tmp_path / "spec"
    for corner in plots.CORNERS:
        write_post(os.path.join(spec, "inl", f"{corner}_vdd_1.6", "post.log"), inl_lines(LEVELS_MV))
    write_samples(spec, 40)
    assert plots.main(["plots.py", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "supply.dat: no such file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# SUPPLY REJECTION

def test_supply_curve_reads_frequency_and_gain(tmp_path):
    path = tmp_path / "psrr.dat"
    path.write_text("# a note\n frequency gain_db phase_deg\n 1e3 -60 170\n 1e6 -35 120\n 1e7 -20 90\n")
    frequency, gain = plots.supply_curve(str(path))
    assert list(frequency) == [1e3, 1e6, 1e7]
    assert list(gain) == [-60, -35, -20]


@pytest.mark.parametrize("text", ["", " time gain_db\n 1 2\n 2 3\n", " frequency gain_db\n 1e3 -60\n",
                                  " frequency gain_db\n 1e3 -60\n 1e2 -50\n", " frequency gain_db\n 1e3 x\n 1e4 -50\n"])
def test_supply_curve_refuses_a_broken_record(tmp_path, text):
    path = tmp_path / "psrr.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.supply_curve(str(path))
    with pytest.raises(plots.PlotError):
        plots.supply_curve(str(tmp_path / "missing.dat"))
