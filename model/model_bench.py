import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import synthetic_image  # noqa: E402
from measure import MeasureError, first_crossing, required_trip, time_above, value_at, vector  # noqa: E402
from spice_run import (SEQUENCER_MODEL, BenchError, conversion_control, in_parallel, link_sequencer,  # noqa: E402
                       simulate, unit_lines)

VREF = 0.4
VRST = 0.6
# The model's own threshold is also searched at these VREF (the bench's names) for the datasheet's plot.
VREF_SWEEP = ("0p2", "0p4", "0p6")
COMMON_MODE = 0.4
THRESHOLD_SPEC = 0.060
# The transistor search's steps, one unit a run. Fine steps split a coarse step into seven, so that the six
# runs of a polarity fill one coarse bracket; the first round puts them about the model's threshold, which
# brackets it whenever the model is within 1.8 mV, and a single round then gives the threshold at the same
# resolution.
SIDE_STEPS = 6
COARSE_STEP = 0.005
FINE_STEP = COARSE_STEP / (SIDE_STEPS + 1)

# The bench runs at four corners at once, so two one-thread runs each keep it to eight ngspice.
PARALLEL_RUNS = 2

# Conversions of the parameter run (A, B in V). The first two reach both ends of the window and the
# integrator's compliance, the next six the pulse widths around the threshold, and the last leaves
# V_int near VREF while VREF sweeps past it.
PARAMETER_PAIRS = [(0.2, 0.6), (0.6, 0.2), (0.43, 0.37), (0.37, 0.43), (0.42, 0.38), (0.38, 0.42),
                   (0.44, 0.36), (0.36, 0.44), (0.43, 0.37)]

# Mismatch of one unit on the extraction at ss_cold, 40 samples of the mc bench: pair offset sigma
# 4.87 mV (3.44 mV a comparator), integrator gain 2.81 %, edge comparator offset 3.92 mV.
COMP_OFFSET_SIGMA_MV = 3.44
INT_GAIN_SIGMA_PCT = 2.81
EDGE_OFFSET_SIGMA_MV = 3.92
MISMATCH_SEED = 7

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# DECKS

def deck_head(title):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(os.environ.get(name, "")):
            raise BenchError(f"{name} does not name a file")
    if not os.path.exists(KIT_CELLS):
        raise BenchError(f"{KIT_CELLS}: no such file")
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {KIT_CELLS}
.include {ROOT}/benches/conversion.inc
xramp ramp_start ramp ramp_generator
{SEQUENCER_MODEL}
"""


def pwl_levels(levels):
    """A PWL source that holds each conversion's level, changing just before that conversion's reset."""
    points = [f"0 {levels[0]}"]
    for number, level in enumerate(levels[1:], start=1):
        change = 1.4 + 20 * number
        points += [f"{change}u {levels[number - 1]}", f"{change + 0.001:.3f}u {level}"]
    return "pwl(" + " ".join(points) + ")"


def parameter_deck():
    conversions = len(PARAMETER_PAIRS)
    last = 1.5 + 20 * (conversions - 1)
    sweep = (f"pwl(0 0.4 {last + 13.5}u 0.4 {last + 13.501:.3f}u 0.2 {last + 15.7}u 0.6 "
             f"{last + 17.9}u 0.2 {last + 18}u 0.4)")
    levels_a = [pair[0] for pair in PARAMETER_PAIRS]
    levels_b = [pair[1] for pair in PARAMETER_PAIRS]
    probes = ("ramp ramp_start flag_latch flag vref_sweep xunit.sense_a xunit.sense_b xunit.pwm_a "
              "xunit.pwm_b xunit.x xunit.vint xunit.dec")
    return deck_head("Model parameters of one extracted unit") + f"""
xunit vdd 0 ibias vrst vref_sweep ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
xsink ibias bias_sink
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1
vlevel_a level_a 0 {pwl_levels(levels_a)}
vlevel_b level_b 0 {pwl_levels(levels_b)}
vvref_sweep vref_sweep_source 0 {sweep}
rvref_sweep vref_sweep_source vref_sweep 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save {probes}
tran 10n {last + 20.1}u
wrdata parameters.dat {probes}
echo level_a {' '.join(map(str, levels_a))} > parameters_targets.dat
echo level_b {' '.join(map(str, levels_b))} >> parameters_targets.dat
echo conversions {conversions} >> parameters_targets.dat
.endc
.end
"""


def search_deck(name, level_a, level_b):
    """One conversion of one unit at one pair."""
    probes = "ramp ramp_start flag_latch flag xunit.sense_a xunit.sense_b"
    return (deck_head(f"Threshold search {name}: one unit at one difference") + "\n" + unit_lines(level_a, level_b)
            + "\n" + conversion_control(name, probes, 20.2, level_a, level_b, grid=True))


# PARAMETERS

def parameters(vdd):
    waves = measure.load("parameters.dat")
    found = measure.ran_conversions(waves, vdd, "parameters_targets.dat")
    if len(found) != len(PARAMETER_PAIRS):
        raise MeasureError(f"{len(found)} conversions in parameters.dat, {len(PARAMETER_PAIRS)} planned")
    time = vector(waves, "time")
    ramp = vector(waves, "ramp")
    vint = vector(waves, "xunit.vint")
    half = vdd / 2
    delays = {"a": [], "b": []}
    widths, finals, width_errors, slopes, compliance, dark = [], [], [], [], [], []
    for number, (start, latch_rise, _) in enumerate(found):
        trips = {}
        for side in "ab":
            held = value_at(time, vector(waves, f"xunit.sense_{side}"), start - 10e-9)
            trip = required_trip(time, vector(waves, f"xunit.pwm_{side}"), vdd, start, latch_rise, side)
            crossing = first_crossing(time, ramp, held, +1, start, latch_rise)
            if crossing is None:
                raise MeasureError(f"conversion {number + 1}: the ramp never reaches {held:.4f} V")
            delays[side].append((held, trip - crossing))
            trips[side] = trip
            if PARAMETER_PAIRS[number]["ab".index(side)] >= VRST:
                dark.append(held)
        slopes.append(measure.ramp_slope(time, ramp, start))
        if number < 2:
            compliance.append(value_at(time, vint, latch_rise))
            continue
        width = time_above(time, vector(waves, "xunit.x"), half, start, latch_rise)
        width_errors.append(width - abs(trips["a"] - trips["b"]))
        if number < len(found) - 1:
            widths.append(width)
            finals.append(value_at(time, vint, latch_rise))

    # Edge trip of the last conversion, as in the mc bench: the mean of the rising and falling sweeps,
    # so the comparator's delay cancels to first order.
    start, latch_rise, _ = found[-1]
    vref = vector(waves, "vref_sweep")
    dec = vector(waves, "xunit.dec")
    up = first_crossing(time, dec, half, -1, start + 7.5e-6, latch_rise + 1e-6)
    down = up and first_crossing(time, dec, half, +1, up, latch_rise + 1e-6)
    if up is None or not down:
        raise MeasureError("the edge comparator did not switch both ways while VREF swept past V_int")
    apparent = [value_at(time, vint, moment) - value_at(time, vref, moment) for moment in (up, down)]

    gain, pedestal = np.polyfit(widths, finals, 1)
    if gain <= 0:
        raise MeasureError("V_int does not grow with the pulse width")
    figures = {"SENSE_PEDESTAL_MV": 1e3 * (VRST - float(np.mean(dark)))}
    for side in "ab":
        levels, values = zip(*delays[side])
        curve = np.polyfit(levels, values, 2)
        for name, level in (("LOW", 0.2), ("MID", 0.4), ("HIGH", 0.6)):
            figures[f"COMP_{side.upper()}_DELAY_{name}_NS"] = 1e9 * float(np.polyval(curve, level))
    figures.update({
        "XOR_WIDTH_ERROR_NS": 1e9 * float(np.mean(width_errors)),
        "INT_GAIN_V_PER_US": 1e-6 * gain,
        "INT_PEDESTAL_MV": 1e3 * pedestal,
        "INT_COMPLIANCE_V": float(np.mean(compliance)),
        "EDGE_OFFSET_MV": 1e3 * float(np.mean(apparent)),
        "RAMP_START_V": value_at(time, ramp, found[2][0]),
        "RAMP_STOP_V": value_at(time, ramp, found[2][0] + 10.5e-6),
        "RAMP_SLOPE_MV_PER_US": 1e-3 * float(np.mean(slopes)),
    })
    return figures


# MODEL IN ICARUS

def run_model(figures, image_path=None):
    overrides = [f"-Pmodel_bench.{name}={value:.6g}" for name, value in figures.items()]
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/edge_seq.sv", "model/ramp_model.sv", "model/edge_unit_model.sv", "model/model_bench.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "model_bench.vvp", *overrides, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    command = ["vvp", "-n", "model_bench.vvp"] + ([f"+image={image_path}"] if image_path else [])
    result = subprocess.run(command, capture_output=True, text=True)
    with open("model_bench.log", "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with status {result.returncode}: {result.stderr.strip()}")
    return read_model_output(result.stdout)


def read_model_output(text):
    """Both thresholds (V), the image decisions and the thresholds against VREF of a finished model bench log.

    The last are keyed by figure name, pos_mv_vref0p2 for A above B at VREF 0.2 V.
    """
    lines = text.splitlines()
    if "model bench done" not in lines:
        errors = [line for line in lines if line.startswith("error")]
        raise BenchError(f"the model bench did not finish: {errors[:1]}")
    thresholds, decisions = {}, {}
    for line in lines:
        fields = line.split()
        if fields[:1] and fields[0].startswith("threshold_"):
            if len(fields) != 3 or fields[1] != "=":
                raise BenchError(f"garbled line: {line}")
            thresholds[fields[0]] = 1e-3 * float(fields[2])
        elif fields[:1] == ["decision"]:
            if len(fields) != 4 or fields[3] not in ("0", "1"):
                raise BenchError(f"garbled or unknown decision: {line}")
            decisions[int(fields[1]), int(fields[2])] = fields[3] == "1"
    swept = [f"{side}_mv_vref{vref}" for vref in VREF_SWEEP for side in ("pos", "neg")]
    if set(thresholds) != {"threshold_pos_mv", "threshold_neg_mv"} | {f"threshold_{name}" for name in swept}:
        raise BenchError(f"the model bench printed thresholds {sorted(thresholds)}, not one of each polarity "
                         "at VREF_V and at each VREF of the sweep")
    sweep = {name: thresholds[f"threshold_{name}"] for name in swept}
    return thresholds["threshold_pos_mv"], thresholds["threshold_neg_mv"], decisions, sweep


def image_score(decisions, differences, threshold=THRESHOLD_SPEC):
    """Percentage of pairs decided as |difference| > threshold, and pairs within 10 mV of it."""
    if not differences or set(decisions) != set(differences):
        raise BenchError(f"{len(decisions)} decisions for {len(differences)} image pairs")
    correct = sum(decisions[key] == (abs(difference) > threshold) for key, difference in differences.items())
    near = sum(abs(abs(difference) - threshold) < 0.010 for difference in differences.values())
    return 100.0 * correct / len(differences), near


def worse_error(model, unit):
    """Largest |model - unit| over the polarities, each a (positive, negative) pair."""
    return max(abs(model[0] - unit[0]), abs(model[1] - unit[1]))


# TRANSISTOR THRESHOLD SEARCH

def pair_at(difference):
    """A and B about the common mode; a negative difference puts B above A."""
    return COMMON_MODE + difference / 2, COMMON_MODE - difference / 2


def unit_flag(name, difference, vdd):
    """(held difference A - B, flag) of one unit run at the given difference."""
    simulate(name, search_deck(name, *pair_at(difference)))
    waves = measure.load(f"{name}.dat")
    (start, _, latch_fall), = measure.ran_conversions(waves, vdd, f"{name}_targets.dat")
    time = vector(waves, "time")
    held = [value_at(time, vector(waves, f"xunit.sense_{side}"), start - 10e-9) for side in "ab"]
    flag = value_at(time, vector(waves, "flag"), latch_fall + 0.5e-6) > vdd / 2
    return held[0] - held[1], flag


def unit_flags(name, differences, vdd):
    """One run a difference, PARALLEL_RUNS at a time, in the order given; any failed run fails the round."""
    names = [f"{name}_{index}" for index in range(len(differences))]
    return in_parallel(unit_flag, [(run, difference, vdd) for run, difference in zip(names, differences)],
                       PARALLEL_RUNS)


def bracket(results):
    """(largest held difference without a flag, smallest with one) of one polarity, by magnitude.

    The flags must rise once with the difference; anything else is not a threshold.
    """
    ordered = sorted((abs(difference), flag) for difference, flag in results)
    flags = [flag for _, flag in ordered]
    if flags != sorted(flags):
        raise MeasureError(f"flags do not rise once with the difference: {ordered}")
    below = [difference for difference, flag in ordered if not flag]
    above = [difference for difference, flag in ordered if flag]
    return (below[-1] if below else None), (above[0] if above else None)


def stepped(centres, step):
    """Six differences a polarity, step apart about each centre; B above A for the second centre."""
    differences = []
    for side, centre in enumerate(centres):
        sign = 1 if side == 0 else -1
        differences += [sign * (centre + step * (index - (SIDE_STEPS - 1) / 2)) for index in range(SIDE_STEPS)]
    return differences


def search(model_pos, model_neg, vdd):
    """Fine steps about the model's thresholds; where they do not bracket both, the coarse search below."""
    results = unit_flags("search_model", stepped([model_pos, model_neg], FINE_STEP), vdd)
    brackets = [bracket(results[side * SIDE_STEPS:(side + 1) * SIDE_STEPS]) for side in range(2)]
    if all(low is not None and high is not None for low, high in brackets):
        return [((low + high) / 2, (high - low) / 2) for low, high in brackets]
    return coarse_search(model_pos, model_neg, vdd)


def coarse_search(model_pos, model_neg, vdd):
    """Coarse steps of 5 mV about the model's thresholds, then fine steps inside each bracket.

    A coarse round that does not bracket a threshold moves that polarity's steps by 25 mV, twice at most.
    """
    centres = [model_pos, model_neg]
    coarse = [None, None]
    for attempt in range(3):
        results = unit_flags(f"search_coarse{attempt + 1}", stepped(centres, COARSE_STEP), vdd)
        for side in range(2):
            if coarse[side] is not None:
                continue
            low, high = bracket(results[side * SIDE_STEPS:(side + 1) * SIDE_STEPS])
            if low is None:
                centres[side] -= 0.025
            elif high is None:
                centres[side] += 0.025
            else:
                coarse[side] = (low, high)
        if None not in coarse:
            break
    else:
        raise MeasureError(f"the coarse search bracketed no threshold of one polarity: {coarse}")

    differences = []
    for side, (low, high) in enumerate(coarse):
        sign = 1 if side == 0 else -1
        differences += [sign * (low + (high - low) * (step + 1) / (SIDE_STEPS + 1)) for step in range(SIDE_STEPS)]
    results = unit_flags("search_fine", differences, vdd)
    thresholds = []
    for side, (coarse_low, coarse_high) in enumerate(coarse):
        low, high = bracket(results[side * SIDE_STEPS:(side + 1) * SIDE_STEPS])
        low = coarse_low if low is None else low
        high = coarse_high if high is None else high
        thresholds.append(((low + high) / 2, (high - low) / 2))
    return thresholds


# IMAGE

def image_file(path):
    """Units of the synthetic image with their mismatch draws, and each pair's difference."""
    levels = synthetic_image.scene()
    random = np.random.default_rng(MISMATCH_SEED)
    differences = {}
    with open(path, "w") as handle:
        for row, column, left, right in synthetic_image.pairs(levels):
            offset_a, offset_b = random.normal(0.0, COMP_OFFSET_SIGMA_MV, 2)
            gain = random.normal(0.0, INT_GAIN_SIGMA_PCT)
            edge = random.normal(0.0, EDGE_OFFSET_SIGMA_MV)
            handle.write(f"{row} {column} {left:.6f} {right:.6f} {offset_a:.4f} {offset_b:.4f} {gain:.4f} {edge:.4f}\n")
            differences[row, column] = left - right
    return differences


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.chdir(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError, OSError) as error:
        print(f"model_bench.py: SIGNOFF_VDD and SIGNOFF_DIR must be set: {error}", file=sys.stderr)
        return 2
    try:
        link_sequencer(ROOT)
        simulate("parameters", parameter_deck())
        figures = parameters(vdd)
        differences = image_file("image_units.txt")
        model_pos, model_neg, decisions, sweep = run_model(figures, "image_units.txt")
        correct_pct, near = image_score(decisions, differences)
        (unit_pos, step_pos), (unit_neg, step_neg) = search(model_pos, model_neg, vdd)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name.lower()} = {value:.6g}")
    printed = [("model_threshold_pos_mv", 1e3 * model_pos), ("model_threshold_neg_mv", 1e3 * model_neg),
               ("unit_threshold_pos_mv", 1e3 * unit_pos), ("unit_threshold_neg_mv", 1e3 * unit_neg),
               ("unit_step_pos_mv", 1e3 * step_pos), ("unit_step_neg_mv", 1e3 * step_neg),
               ("threshold_error_mv", 1e3 * worse_error((model_pos, model_neg), (unit_pos, unit_neg))),
               ("image_pairs", float(len(differences))), ("image_correct_pct", correct_pct),
               ("image_near_threshold_pairs", float(near))]
    printed += [(f"model_threshold_{name}", 1e3 * value) for name, value in sweep.items()]
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
