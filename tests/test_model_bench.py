import os
import sys
import threading

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


# SYNTHETIC PARAMETER RECORD
# Comparator A's delay is 50 ns + 100 ns/V * (V - 0.4), B's a flat 60 ns, the XOR adds 5 ns,
# the integrator gives -10 mV + 0.3 V/us * T up to 1.1 V, the edge comparator trips 5 mV above
# VREF, and a dark pixel holds 2 mV below VRST.

def delay_a(level):
    return 50e-9 + 100e-9 * (level - 0.4)


def delay_b(level):
    return 60e-9


def held(target):
    return 0.598 if target >= 0.6 else target


def conversion_events(number, pair):
    begin = 1.5e-6 + 20e-6 * number
    ramp_start = begin + 6e-6
    trips = [ramp_start + (held(level) - 0.15) / 0.05e6 + delay(held(level))
             for level, delay in zip(pair, (delay_a, delay_b))]
    return begin, ramp_start, trips


def digital(time, rises, falls):
    """Logic level with 0.2 ns edges centred on each event."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / 0.2e-9 + 0.5, 0, 1) - np.clip((time - fall) / 0.2e-9 + 0.5, 0, 1)
    return VDD * level


def write_record(directory, pairs=model_bench.PARAMETER_PAIRS, gain=0.3e6):
    events = []
    for number, pair in enumerate(pairs):
        begin, ramp_start, trips = conversion_events(number, pair)
        events += [begin, ramp_start, begin + 17e-6, begin + 18e-6, *trips, max(trips) + 5e-9]
    stop = 1.5e-6 + 20e-6 * len(pairs) + 0.1e-6
    grid = np.union1d(np.arange(0, stop, 10e-9), [event + shift for event in events for shift in (-0.1e-9, 0, 0.1e-9)])
    time = np.unique(np.round(grid, 13))
    columns = {name: np.zeros_like(time) for name in
               ("ramp", "ramp_start", "flag_latch", "flag", "vref_sweep", "xunit.sense_a", "xunit.sense_b",
                "xunit.pwm_a", "xunit.pwm_b", "xunit.x", "xunit.vint", "xunit.dec")}
    columns["ramp"] += 0.15
    columns["vref_sweep"] += 0.4
    ramp_rises, ramp_falls, latch_rises, latch_falls = [], [], [], []
    pwm = {"a": ([], []), "b": ([], [])}
    x_rises, x_falls = [], []
    for number, pair in enumerate(pairs):
        begin, ramp_start, trips = conversion_events(number, pair)
        inside = (time >= begin - 1.4e-6) & (time < begin + 18.6e-6)
        for side, level in zip(("a", "b"), pair):
            columns[f"xunit.sense_{side}"][inside] = held(level)
        ramp_rises.append(ramp_start)
        ramp_falls.append(begin + 18e-6)
        latch_rises.append(begin + 17e-6)
        latch_falls.append(begin + 18e-6)
        running = (time >= ramp_start) & (time < begin + 18e-6)
        columns["ramp"][running] = np.minimum(0.15 + 0.05e6 * (time[running] - ramp_start), 0.65)
        for side, trip in zip(("a", "b"), trips):
            pwm[side][0].append(trip)
            pwm[side][1].append(begin + 18e-6)
        x_rises.append(min(trips))
        x_falls.append(max(trips) + 5e-9)
        width = max(trips) + 5e-9 - min(trips)
        charged = np.clip(time - min(trips), 0, width)
        columns["xunit.vint"][running] = np.minimum(-0.010 + gain * charged[running], 1.1)
        if number == len(pairs) - 1:
            sweep = time - begin
            up = (sweep >= 13.5e-6) & (sweep < 15.7e-6)
            down = (sweep >= 15.7e-6) & (sweep < 17.9e-6)
            columns["vref_sweep"][up] = 0.2 + 0.4 * (sweep[up] - 13.5e-6) / 2.2e-6
            columns["vref_sweep"][down] = 0.6 - 0.4 * (sweep[down] - 15.7e-6) / 2.2e-6
            columns["vref_sweep"][(sweep >= 17.9e-6) & (sweep < 18e-6)] = 0.2
    columns["ramp_start"] = digital(time, ramp_rises, ramp_falls)
    columns["flag_latch"] = digital(time, latch_rises, latch_falls)
    for side in "ab":
        columns[f"xunit.pwm_{side}"] = VDD - digital(time, pwm[side][0], pwm[side][1])
    columns["xunit.x"] = digital(time, x_rises, x_falls)
    columns["xunit.dec"] = VDD * (columns["xunit.vint"] > columns["vref_sweep"] + 0.005)
    names = list(columns)
    with open(os.path.join(directory, "parameters.dat"), "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for row in range(len(time)):
            handle.write(f"{time[row]:.12e} " + " ".join(f"{columns[name][row]:.9e}" for name in names) + "\n")
    with open(os.path.join(directory, "parameters_targets.dat"), "w") as handle:
        handle.write("level_a " + " ".join(str(pair[0]) for pair in pairs) + "\n")
        handle.write("level_b " + " ".join(str(pair[1]) for pair in pairs) + "\n")
        handle.write(f"conversions {len(pairs)}\n")


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    directory = tmp_path_factory.mktemp("parameters")
    write_record(directory)
    return directory


def test_parameters_of_a_known_record(record, monkeypatch):
    monkeypatch.chdir(record)
    figures = model_bench.parameters(VDD)
    assert figures["SENSE_PEDESTAL_MV"] == pytest.approx(2.0, abs=0.01)
    assert figures["COMP_A_DELAY_LOW_NS"] == pytest.approx(30.0, abs=0.5)
    assert figures["COMP_A_DELAY_MID_NS"] == pytest.approx(50.0, abs=0.5)
    assert figures["COMP_A_DELAY_HIGH_NS"] == pytest.approx(70.0, abs=0.5)
    assert figures["COMP_B_DELAY_MID_NS"] == pytest.approx(60.0, abs=0.5)
    assert figures["XOR_WIDTH_ERROR_NS"] == pytest.approx(5.0, abs=0.5)
    assert figures["INT_GAIN_V_PER_US"] == pytest.approx(0.3, rel=1e-3)
    assert figures["INT_PEDESTAL_MV"] == pytest.approx(-10.0, abs=0.2)
    assert figures["INT_COMPLIANCE_V"] == pytest.approx(1.1, abs=1e-3)
    assert figures["EDGE_OFFSET_MV"] == pytest.approx(5.0, abs=0.2)
    assert figures["RAMP_SLOPE_MV_PER_US"] == pytest.approx(50.0, rel=1e-3)
    assert figures["RAMP_START_V"] == pytest.approx(0.15, abs=1e-4)


def test_parameters_fail_without_the_count(record, monkeypatch, tmp_path):
    for name in ("parameters.dat",):
        os.symlink(os.path.join(record, name), tmp_path / name)
    (tmp_path / "parameters_targets.dat").write_text("level_a 0.2\nlevel_b 0.6\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError):
        model_bench.parameters(VDD)


def test_parameters_fail_on_a_missing_record(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError):
        model_bench.parameters(VDD)


# SEARCH AND SCORES

def test_bracket_takes_the_last_clear_and_first_flagged_difference():
    results = [(0.070, True), (0.050, False), (0.060, False), (0.065, True)]
    assert model_bench.bracket(results) == (0.060, 0.065)
    negative = [(-difference, flag) for difference, flag in reversed(results)]
    assert model_bench.bracket(negative) == (0.060, 0.065)


def test_bracket_refuses_flags_that_do_not_rise_once():
    with pytest.raises(MeasureError):
        model_bench.bracket([(0.050, True), (0.060, False), (0.070, True)])


def test_bracket_reports_an_open_end():
    assert model_bench.bracket([(0.050, False), (0.060, False)]) == (0.060, None)
    assert model_bench.bracket([(0.050, True), (0.060, True)]) == (None, 0.050)


def test_worse_error_takes_either_polarity():
    assert model_bench.worse_error((0.065, 0.060), (0.064, 0.063)) == pytest.approx(0.003)
    assert model_bench.worse_error((0.060, 0.065), (0.063, 0.064)) == pytest.approx(0.003)


def test_pair_at_puts_a_above_b_for_a_positive_difference():
    assert model_bench.pair_at(0.060) == pytest.approx((0.43, 0.37))
    assert model_bench.pair_at(-0.060) == pytest.approx((0.37, 0.43))


def test_image_score():
    differences = {(0, 0): 0.100, (0, 1): -0.100, (0, 2): 0.055, (0, 3): 0.010}
    decisions = {(0, 0): True, (0, 1): True, (0, 2): True, (0, 3): False}
    assert model_bench.image_score(decisions, differences) == (75.0, 1)
    with pytest.raises(BenchError):
        model_bench.image_score({(0, 0): True}, differences)


# MODEL OUTPUT

SWEPT = ("threshold_pos_mv_vref0p2 = 31.0000\nthreshold_neg_mv_vref0p2 = 32.0000\n"
         "threshold_pos_mv_vref0p4 = 61.5000\nthreshold_neg_mv_vref0p4 = 59.2500\n"
         "threshold_pos_mv_vref0p6 = 91.0000\nthreshold_neg_mv_vref0p6 = 92.0000\n")
FINISHED = ("threshold_pos_mv = 61.5000\nthreshold_neg_mv = 59.2500\n" + SWEPT
            + "decision 0 0 1\ndecision 0 1 0\nmodel bench done\n")


def test_model_output_read():
    pos, neg, decisions, sweep = model_bench.read_model_output(FINISHED)
    assert (pos, neg) == (pytest.approx(0.0615), pytest.approx(0.05925))
    assert decisions == {(0, 0): True, (0, 1): False}
    assert sweep == {"pos_mv_vref0p2": pytest.approx(0.031), "neg_mv_vref0p2": pytest.approx(0.032),
                     "pos_mv_vref0p4": pytest.approx(0.0615), "neg_mv_vref0p4": pytest.approx(0.05925),
                     "pos_mv_vref0p6": pytest.approx(0.091), "neg_mv_vref0p6": pytest.approx(0.092)}


@pytest.mark.parametrize("text", [
    FINISHED.replace("model bench done\n", ""),
    FINISHED.replace("threshold_neg_mv = 59.2500\n", ""),
    FINISHED.replace("decision 0 1 0", "decision 0 1 x"),
    FINISHED.replace("threshold_pos_mv = 61.5000", "threshold_pos_mv 61.5"),
    FINISHED.replace("threshold_neg_mv_vref0p6 = 92.0000\n", ""),
    FINISHED.replace("threshold_pos_mv_vref0p2 = 31.0000", "threshold_pos_mv_vref0p2 = "),
    FINISHED.replace("vref0p6", "vref0p8"),
    "",
])
def test_model_output_refuses_a_broken_log(text):
    with pytest.raises(BenchError):
        model_bench.read_model_output(text)


# THRESHOLD SEARCH
# A stand-in for the one-unit runs: each run flags when its difference's magnitude reaches the polarity's
# threshold, and every round is recorded by name.

def fake_units(monkeypatch, thresholds):
    rounds = []

    def unit_flags(name, differences, vdd):
        rounds.append(name)
        return [(difference, abs(difference) >= thresholds[0 if difference > 0 else 1]) for difference in differences]

    monkeypatch.setattr(model_bench, "unit_flags", unit_flags)
    return rounds


def test_search_takes_one_round_when_the_model_is_close(monkeypatch):
    rounds = fake_units(monkeypatch, (0.0602, 0.0591))
    (pos, step_pos), (neg, step_neg) = model_bench.search(0.0600, 0.0600, VDD)
    assert rounds == ["search_model"]
    assert abs(pos - 0.0602) <= step_pos and abs(neg - 0.0591) <= step_neg
    assert step_pos == pytest.approx(model_bench.FINE_STEP / 2)
    assert 1e3 * model_bench.FINE_STEP / 2 == pytest.approx(0.357, abs=0.001)


def test_search_falls_back_to_coarse_steps_when_the_model_is_far(monkeypatch):
    rounds = fake_units(monkeypatch, (0.0650, 0.0591))
    (pos, step_pos), (neg, step_neg) = model_bench.search(0.0600, 0.0600, VDD)
    assert rounds == ["search_model", "search_coarse1", "search_fine"]
    assert abs(pos - 0.0650) <= step_pos and abs(neg - 0.0591) <= step_neg
    assert step_pos <= model_bench.FINE_STEP / 2 + 1e-12


def test_search_moves_the_coarse_steps_until_they_bracket(monkeypatch):
    rounds = fake_units(monkeypatch, (0.0600, 0.0950))
    (pos, step_pos), (neg, step_neg) = model_bench.search(0.0600, 0.0600, VDD)
    assert rounds == ["search_model", "search_coarse1", "search_coarse2", "search_fine"]
    assert abs(pos - 0.0600) <= step_pos and abs(neg - 0.0950) <= step_neg


def test_search_fails_when_the_coarse_steps_never_bracket(monkeypatch):
    fake_units(monkeypatch, (0.0600, 0.2000))
    with pytest.raises(MeasureError, match="bracketed no threshold"):
        model_bench.search(0.0600, 0.0600, VDD)


# ONE-UNIT RUNS
# A stand-in for ngspice writes one conversion of one unit: each pixel holds its deck level and the flag is
# set where the held difference's magnitude reaches 60 mV.

THRESHOLD = 0.060


def deck_levels(deck):
    levels = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields[:1] in (["vlevel_a"], ["vlevel_b"]):
            levels[fields[0][-1]] = float(fields[3])
    return levels["a"], levels["b"]


def write_unit_record(name, level_a, level_b):
    time = np.arange(0, 20.2e-6, 10e-9)
    ramp_start = digital(time, [7.5e-6], [19.5e-6])
    latch = digital(time, [0, 18.5e-6], [1.5e-6, 19.5e-6])
    flag = VDD * (time > 18.6e-6) * (abs(level_a - level_b) >= THRESHOLD)
    columns = {"ramp": np.full_like(time, 0.15), "ramp_start": ramp_start, "flag_latch": latch, "flag": flag,
               "xunit.sense_a": np.full_like(time, level_a), "xunit.sense_b": np.full_like(time, level_b)}
    with open(f"{name}.dat", "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        for row in range(len(time)):
            handle.write(f"{time[row]:.12e} " + " ".join(f"{columns[key][row]:.9e}" for key in columns) + "\n")
    with open(f"{name}_targets.dat", "w") as handle:
        handle.write(f"level_a {level_a}\nlevel_b {level_b}\nconversions 1\n")


@pytest.fixture
def deck_files(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(name, str(path))
    kit = tmp_path / "kit.spice"
    kit.write_text("* stand-in\n")
    monkeypatch.setattr(model_bench, "KIT_CELLS", str(kit))
    monkeypatch.chdir(tmp_path)


def fake_ngspice(monkeypatch, fail=None):
    """Records the decks it is given and the most runs it saw at once.

    Each run waits, up to a second, for a second run to start beside it, so that two workers always
    overlap however loaded the machine is, and one worker is seen as one.
    """
    seen = {"names": [], "decks": {}, "running": 0, "most": 0}
    turn = threading.Condition()

    def simulate(name, deck):
        with turn:
            seen["names"].append(name)
            seen["decks"][name] = deck
            seen["running"] += 1
            seen["most"] = max(seen["most"], seen["running"])
            turn.notify_all()
            turn.wait_for(lambda: seen["running"] >= 2, timeout=1.0)
        with turn:
            seen["running"] -= 1
        if name == fail:
            raise BenchError(f"ngspice stopped on {name}.sp")
        write_unit_record(name, *deck_levels(deck))

    monkeypatch.setattr(model_bench, "simulate", simulate)
    return seen


def test_search_deck_holds_one_unit_on_one_thread(deck_files):
    deck = model_bench.search_deck("search_model_3", 0.43, 0.37)
    units = [line for line in deck.splitlines() if line.split()[-1:] == ["edge_unit"]]
    assert len(units) == 1 and units[0].startswith("xunit ")
    assert "edge_array" not in deck and "edge_column" not in deck
    assert "set num_threads=1" in deck.splitlines()
    assert deck_levels(deck) == (0.43, 0.37)
    assert "echo conversions 1 >> search_model_3_targets.dat" in deck


def test_unit_flags_keeps_the_order_and_runs_two_at_a_time(deck_files, monkeypatch):
    seen = fake_ngspice(monkeypatch)
    differences = [0.062, -0.058, 0.058, -0.062, 0.070, -0.050]
    results = model_bench.unit_flags("search_model", differences, VDD)
    assert [difference for difference, _ in results] == pytest.approx(differences, abs=1e-6)
    assert [flag for _, flag in results] == [True, False, False, True, True, False]
    assert sorted(seen["names"]) == sorted(f"search_model_{index}" for index in range(6))
    assert seen["most"] == model_bench.PARALLEL_RUNS == 2
    assert deck_levels(seen["decks"]["search_model_1"]) == pytest.approx((0.371, 0.429))


def test_unit_flags_fails_when_a_run_fails(deck_files, monkeypatch):
    fake_ngspice(monkeypatch, fail="search_fine_2")
    with pytest.raises(BenchError, match="search_fine_2"):
        model_bench.unit_flags("search_fine", [0.05, 0.06, 0.07, -0.05], VDD)


def test_unit_flag_fails_without_a_record(deck_files, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda name, deck: None)
    with pytest.raises(MeasureError):
        model_bench.unit_flag("search_model_0", 0.06, VDD)


def test_unit_flag_fails_on_a_record_without_its_conversion(deck_files, monkeypatch):
    def simulate(name, deck):
        write_unit_record(name, *deck_levels(deck))
        with open(f"{name}_targets.dat", "w") as handle:
            handle.write("level_a 0.43\nlevel_b 0.37\nconversions 2\n")

    monkeypatch.setattr(model_bench, "simulate", simulate)
    with pytest.raises(MeasureError, match="the deck ran 2"):
        model_bench.unit_flag("search_model_0", 0.06, VDD)
