import importlib.util
import os

import numpy as np
import pytest

from test_measure import SLOPE, STEP, VDD, window, write, write_targets

RUNNER = os.path.join(os.path.dirname(__file__), "..", "benches", "line_bench.py")
spec = importlib.util.spec_from_file_location("line_bench", RUNNER)
line_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(line_bench)
spice_run = importlib.import_module("spice_run")

RAMP_START = 7.5e-6
LATCH = RAMP_START + 11e-6


def unit_record(name, level_a, level_b, vint=0.0, flag=False, trip_shift=(0.0, 0.0), steps=(), vref=0.4):
    """One conversion of one unit; steps are (moment, volts) that every held node takes from then on."""
    time = np.arange(7e-6, 20.2e-6, STEP)
    ramp = np.where(time < RAMP_START, 0.15, 0.15 + SLOPE * (time - RAMP_START))
    columns = {"time": time, "ramp": ramp, "ramp_start": window(time, RAMP_START, RAMP_START + 12e-6),
               "flag_latch": window(time, LATCH, LATCH + 1e-6), "vref": np.full_like(time, vref)}
    outputs = []
    for side, level, shift in zip("ab", (level_a, level_b), trip_shift):
        sense = np.full_like(time, level)
        for moment, volts in steps:
            sense[time >= moment] += volts
        trip = RAMP_START + (level - 0.15) / SLOPE + shift
        outputs.append(np.where(time < trip, VDD, 0.0))
        columns[f"xunit.sense_{side}"] = sense
        columns[f"xunit.pwm_{side}"] = outputs[-1]
    columns["xunit.x"] = np.where((outputs[0] > VDD / 2) != (outputs[1] > VDD / 2), VDD, 0.0)
    columns["xunit.vint"] = np.where(time > RAMP_START + 10e-6, vint, 0.0)
    columns["flag"] = np.where(time > LATCH + 1e-6, VDD if flag else 0.0, 0.0)
    write(f"{name}.dat", columns)
    write_targets(f"{name}_targets.dat", [(level_a, level_b)], 1)


def figures(printed):
    return dict(printed)


# THRESHOLD

def threshold_stand_in(threshold_pos, threshold_neg, flip=None):
    """Records of the threshold steps at every VREF: the threshold given at 0.4 V scales with VREF, V_int at
    the latch is VREF d / threshold, and a pair is flagged above the threshold."""
    settings = {f"step{index}{suffix}": (vref, pair) for suffix, vref, pairs in line_bench.THRESHOLD_SETTINGS
                for index, pair in enumerate(pairs)}

    def simulate_all(runs):
        assert sorted(name for name, _ in runs) == sorted(settings)
        for name, _ in runs:
            vref, (level_a, level_b) = settings[name]
            difference = 1e3 * abs(level_a - level_b)
            threshold = (threshold_pos if level_a > level_b else threshold_neg) * vref / 0.4
            flagged = (difference > threshold) != (name == flip)
            unit_record(name, level_a, level_b, vint=vref * difference / threshold, flag=flagged, vref=vref)
    return simulate_all


@pytest.mark.parametrize("positive, negative", [(59.5, 62.9), (62.9, 59.5)])
def test_threshold_interpolates_each_polarity_within_its_bracket(tmp_path, monkeypatch, positive, negative):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(line_bench, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(line_bench, "simulate_all", threshold_stand_in(positive, negative))
    result = figures(line_bench.column_threshold(VDD))
    assert result["threshold_pos_mv"] == pytest.approx(positive, abs=0.02)
    assert result["threshold_neg_mv"] == pytest.approx(negative, abs=0.02)
    assert result["vref_mv"] == pytest.approx(400, abs=0.01)
    low, high = 54.0, 66.0
    assert result["threshold_pos_low_mv"] == pytest.approx(low, abs=0.01)
    assert result["threshold_pos_high_mv"] == pytest.approx(high, abs=0.01)
    for suffix, scale in (("_vref0p2", 0.5), ("_vref0p6", 1.5)):
        assert result[f"threshold_pos_mv{suffix}"] == pytest.approx(positive * scale, abs=0.02)
        assert result[f"threshold_neg_mv{suffix}"] == pytest.approx(negative * scale, abs=0.02)
        assert result[f"threshold_pos_low_mv{suffix}"] == pytest.approx(low * scale, abs=0.01)
        assert result[f"vref{suffix}_mv"] == pytest.approx(400 * scale, abs=0.01)


def test_threshold_above_the_steps_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(line_bench, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(line_bench, "simulate_all", threshold_stand_in(70, 60))
    with pytest.raises(line_bench.MeasureError, match="above the stepped range"):
        line_bench.column_threshold(VDD)


@pytest.mark.parametrize("flip", ["step0", "step0_vref0p6"])
def test_threshold_below_the_steps_fails(tmp_path, monkeypatch, flip):
    # The lower step of A above B flagged as well as the upper one leaves no bracket.
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(line_bench, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(line_bench, "simulate_all", threshold_stand_in(59.5, 59.5, flip=flip))
    with pytest.raises(line_bench.MeasureError, match="below the stepped range"):
        line_bench.column_threshold(VDD)


def test_threshold_with_flags_out_of_order_fails():
    rows = [(0.054, 0.45, True), (0.066, 0.44, False)]
    with pytest.raises(line_bench.MeasureError, match="not monotonic"):
        line_bench.measure.stepped_threshold(rows, 0.4, "pos")


def test_threshold_fails_on_a_missing_record(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(line_bench, "deck", lambda *args, **kwargs: "")
    stand_in = threshold_stand_in(59.5, 59.5)

    def one_short(runs):
        stand_in(runs)
        os.remove("step3.dat")
    monkeypatch.setattr(line_bench, "simulate_all", one_short)
    with pytest.raises(line_bench.MeasureError, match="no such file"):
        line_bench.column_threshold(VDD)


# SUPPLY STEP

LEVEL_A, LEVEL_B = line_bench.STEP_PAIR
FIRST = RAMP_START + (LEVEL_B - 0.15) / SLOPE
SECOND = RAMP_START + (LEVEL_A - 0.15) / SLOPE


def supply_stand_in(shifts, hold_step=0.0):
    """Stepped runs whose second trip moves by the given time for each moment, held nodes by hold_step."""
    def simulate(name, _):
        unit_record(name, LEVEL_A, LEVEL_B)
        return name

    def simulate_all(runs):
        moments = line_bench.step_moments(FIRST, SECOND)
        for name, _ in runs:
            unit_record(name, LEVEL_A, LEVEL_B, trip_shift=(shifts[name], 0.0), steps=[(moments[name], hold_step)])
    return simulate, simulate_all


@pytest.mark.parametrize("shifts", [{"after_first": 20e-9, "middle": -40e-9, "before_second": 10e-9},
                                    {"after_first": -10e-9, "middle": 20e-9, "before_second": 60e-9}])
def test_supply_step_takes_the_largest_width_change(tmp_path, monkeypatch, shifts):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(line_bench, "deck", lambda *args, **kwargs: "")
    simulate, simulate_all = supply_stand_in(shifts, hold_step=2.5e-3)
    monkeypatch.setattr(line_bench, "simulate", simulate)
    monkeypatch.setattr(line_bench, "simulate_all", simulate_all)
    result = figures(line_bench.supply_step(VDD))
    for name, shift in shifts.items():
        assert result[f"{name}_width_change_mv"] == pytest.approx(1e3 * SLOPE * shift, abs=0.3)
        assert result[f"{name}_move_a_mv"] == pytest.approx(2.5, abs=0.01)
        assert result[f"{name}_move_b_mv"] == pytest.approx(2.5, abs=0.01)
    worst = max(abs(shift) for shift in shifts.values())
    assert result["supply_step_error_mv"] == pytest.approx(1e3 * SLOPE * worst, abs=0.3)
    assert result["middle_at_us"] == pytest.approx(1e6 * ((FIRST + SECOND) / 2 - RAMP_START), abs=0.01)
    assert result["before_second_at_us"] == pytest.approx(1e6 * (SECOND - 100e-9 - RAMP_START), abs=0.01)
    assert result["ramp_slope_mv_per_us"] == pytest.approx(50, rel=0.01)


def test_supply_step_fails_on_a_missing_stepped_record(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(line_bench, "deck", lambda *args, **kwargs: "")
    simulate, simulate_all = supply_stand_in({"after_first": 0.0, "middle": 0.0, "before_second": 0.0})

    def one_short(runs):
        simulate_all(runs)
        os.remove("middle.dat")
    monkeypatch.setattr(line_bench, "simulate", simulate)
    monkeypatch.setattr(line_bench, "simulate_all", one_short)
    with pytest.raises(line_bench.MeasureError, match="no such file"):
        line_bench.supply_step(VDD)


def test_step_moments_need_a_pulse_long_enough():
    moments = line_bench.step_moments(1e-6, 3e-6)
    assert moments["after_first"] == pytest.approx(1.02e-6)
    assert moments["middle"] == pytest.approx(2e-6)
    assert moments["before_second"] == pytest.approx(2.9e-6)
    with pytest.raises(line_bench.MeasureError, match="too short"):
        line_bench.step_moments(1e-6, 1.1e-6)


def test_a_simulator_error_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(line_bench.BenchError):
        line_bench.simulate("broken", "* broken deck\nr1 a 0 1k\n.control\nsource nofile.sp\n.endc\n.end\n")


def test_a_netlist_without_the_kit_cells_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt edge_unit A\n.ends\n.subckt ramp_gen B\n.ends\n.subckt sky130_fd_sc_hd__buf_4 A X\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(line_bench.BenchError, match="sky130_fd_sc_hd__buf_1"):
        line_bench.head("title")
    with open(netlist, "a") as handle:
        handle.write(".SUBCKT sky130_fd_sc_hd__buf_1 A X\n.ends\n")
    assert ".include" in line_bench.head("title")


# STALLED RUNS

def test_a_process_without_cpu_is_stopped_as_stalled(monkeypatch, tmp_path):
    monkeypatch.setattr(spice_run, "STALL_SECONDS", 1.0)
    monkeypatch.setattr(spice_run, "POLL_SECONDS", 0.2)
    with open(tmp_path / "log", "w") as log:
        assert spice_run.run_watched(["sleep", "30"], log) is None
    with open(tmp_path / "log", "w") as log:
        busy = "import time\nend = time.time() + 2.5\nwhile time.time() < end: pass\n"
        assert spice_run.run_watched(["python3", "-c", busy], log) == 0


def test_a_stalled_run_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice_run, "run_watched", lambda command, log: None)
    with pytest.raises(spice_run.BenchError, match="no CPU"):
        spice_run.simulate("deck", "* deck\n.end\n")


def test_the_sequencer_link_is_lowercase_and_needs_the_build(monkeypatch, tmp_path):
    root = tmp_path / "Project"
    monkeypatch.chdir(tmp_path)
    with pytest.raises(spice_run.BenchError, match="no such file"):
        spice_run.link_sequencer(str(root))
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "edge_seq.vvp").write_text("vvp")
    spice_run.link_sequencer(str(root))
    spice_run.link_sequencer(str(root))
    assert spice_run.SEQUENCER_LINK == spice_run.SEQUENCER_LINK.lower()
    assert os.path.realpath(spice_run.SEQUENCER_LINK) == str(root / "build" / "rtl" / "edge_seq.vvp")
    assert f'"./{spice_run.SEQUENCER_LINK}"' in spice_run.SEQUENCER_MODEL
