import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError, time_above, value_at, vector  # noqa: E402
from spice_run import (SEQUENCER_MODEL, BenchError, conversion_control, in_parallel, link_sequencer,  # noqa: E402
                       simulate, unit_lines)

# The kit cells of the decks come extracted from the kit's layout, with the cells of the command's bench.
KIT_CELLS = ("sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_1")

# Each corner runs this command at once with the others, so two runs of one corner at a time keep
# eight ngspice on eight cores.
PARALLEL = 2

# Pairs of the threshold search at VREF 0.4 V (A, B in V): differences of 54 and 66 mV, 10 % either side of
# the threshold, each once a polarity, with common modes spread over 0.25 to 0.53 V. The flags bracket the
# threshold and V_int of the two pairs, interpolated to VREF, places it within the bracket.
THRESHOLD_PAIRS = [(0.279, 0.225), (0.446, 0.38), (0.341, 0.395), (0.498, 0.564)]


def scaled_pairs(factor):
    """THRESHOLD_PAIRS with every difference scaled by factor about the same common modes."""
    return [((a + b) / 2 + factor * (a - b) / 2, (a + b) / 2 - factor * (a - b) / 2) for a, b in THRESHOLD_PAIRS]


# The threshold follows VREF, so each reference gets the search scaled to it. Figures at 0.4 V keep their
# names; the others carry the reference (threshold_pos_mv_vref0p2).
THRESHOLD_SETTINGS = [("", 0.4, THRESHOLD_PAIRS), ("_vref0p2", 0.2, scaled_pairs(0.5)),
                      ("_vref0p6", 0.6, scaled_pairs(1.5))]

# The supply step: a 90 mV pair at the bottom of the window, where the line's capacitance to VSS is
# least if it is a MOS capacitor, stepped up by 20 mV just after its first trip, in the middle of its
# pulse, and 100 ns before its second trip.
STEP_PAIR = (0.29, 0.2)
STEP_V = 0.020
STEP_AFTER_FIRST = 20e-9
STEP_BEFORE_SECOND = 100e-9
STEP_MOMENTS = ("after_first", "middle", "before_second")
HOLD_SETTLE = 300e-9


# Crowd columns, one deck each on its own ramp_gen: unit levels (A, B in V) by unit, the rest at the
# column's crowd level. The dark column is the reference of every case. Its units 0 and 1 hold the pairs
# (0.43, 0.37) and (0.432, 0.368), as in the columns at 0.37 V and 0.425 V, whose B sides the crowd
# meets with 0 and -2 mV of overdrive. Unit 2 holds (0.262, 0.198) in the dark column and in the bright
# one, where ten units sit at 0.2 V near the bottom of the ramp and unit 11 is dark.
CROWD_PAIRS = {0: (0.43, 0.37), 1: (0.432, 0.368), 2: (0.262, 0.198)}
CROWD_DARK = 0.6
CROWD_LEVELS = {"dark": ({0: CROWD_PAIRS[0], 1: CROWD_PAIRS[1], 2: CROWD_PAIRS[2]}, CROWD_DARK),
                "low": ({0: CROWD_PAIRS[0], 1: CROWD_PAIRS[1]}, 0.37),
                "high": ({0: CROWD_PAIRS[0], 1: CROWD_PAIRS[1]}, 0.425),
                "bright": ({2: CROWD_PAIRS[2], 11: (CROWD_DARK, CROWD_DARK)}, 0.2)}
UNITS = 12


# DECKS

def deck(name, level_a, level_b, stop_us, extra=""):
    """One conversion of one unit on ramp_gen, with the rest of the line's load."""
    probes = ("ramp ramp_start flag_latch pd_ramp flag xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b "
              "xunit.x xunit.vint vref")
    return head(f"{name}: one unit on the column's ramp generator") + f"""{extra}
* GENERATOR AND LINE
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp ramp_gen
xline ramp 0 ramp_line_load
xsink_ramp ibias_ramp bias_sink
vvramp_lo vramp_lo_source 0 0.15
rvramp_lo vramp_lo_source vramp_lo 1k

* UNIT
{unit_lines(level_a, level_b)}
{conversion_control(name, probes, stop_us, level_a, level_b)}"""


def head(title):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(os.environ.get(variable, "")):
            raise BenchError(f"{variable} does not name a file")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        defined = {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt ")}
    for cell in ("edge_unit", "ramp_gen") + KIT_CELLS:
        if cell not in defined:
            raise BenchError(f"{os.environ['SIGNOFF_NETLIST']} defines no subcircuit {cell}")
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/conversion.inc
{SEQUENCER_MODEL}
.include {ROOT}/spice/edge_column.spice
"""


def crowd_deck(name):
    """One ramp of a column of twelve units on its own ramp_gen, at the levels of CROWD_LEVELS[name]."""
    pairs, crowd = CROWD_LEVELS[name]
    unit = "xcol.xarray.xu"
    lines = [head(f"Crowd column {name}: twelve units on ramp_gen, one ramp"),
             "xcol vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp vrst vref ramp pix_rst shutter int_rst flag_latch pd",
             "+ " + " ".join(f"ibias{index}" for index in range(UNITS)),
             "+ " + " ".join(f"pd_a{index}" for index in range(UNITS)),
             "+ " + " ".join(f"pd_b{index}" for index in range(UNITS)),
             "+ " + " ".join(f"flag{index}" for index in range(UNITS)),
             "+ " + " ".join(f"sign{index}" for index in range(UNITS)),
             "+ edge_column",
             "xsink_ramp ibias_ramp bias_sink",
             "vvramp_lo vramp_lo_source 0 0.15",
             "rvramp_lo vramp_lo_source vramp_lo 1k"]
    for index in range(UNITS):
        level_a, level_b = pairs.get(index, (crowd, crowd))
        lines += [f"xsink{index} ibias{index} bias_sink",
                  f"vlevel_a{index} level_a{index} 0 {level_a}",
                  f"vlevel_b{index} level_b{index} 0 {level_b}",
                  f"xlight_a{index} pd_a{index} pix_rst level_a{index} photodiode",
                  f"xlight_b{index} pd_b{index} pix_rst level_b{index} photodiode",
                  f"xflag_load{index} flag{index} 0 0 vdd_logic vdd_logic flag_out{index} sky130_fd_sc_hd__buf_1",
                  f"xsign_load{index} sign{index} 0 0 vdd_logic vdd_logic sign_out{index} sky130_fd_sc_hd__buf_1"]
    probes = ["ramp", "ramp_start"] + [f"{unit}{index}.pwm_{side}" for index in range(UNITS) for side in "ab"]
    probes += [f"{unit}{index}.{node}" for index in sorted(pairs) for node in ("x", "sense_a", "sense_b")]
    probes.append(f"{unit}3.sense_a")
    probes = " ".join(probes)
    # One ramp only. The record starts just before it and ends 1 us or more past the last pair trip at
    # 44.5 mV/us (ss_cold), before the dark pixels trip at 56.7 mV/us (ff_hot). It is linearized to 1 ns
    # after the run, so that a comparator turned back for a few tens of ns shows; option interp cannot be
    # used, since with an output step below the largest step it extrapolates far beyond the rails.
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {probes}",
              "tran 1n 15u 7u 10n", "linearize", f"wrdata {name}.dat {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def column_crowd(vdd):
    simulate_all([(name, crowd_deck(name)) for name in measure.CROWD_COLUMNS])
    return measure.column_crowd(".", vdd)


def simulate_all(runs):
    """Runs the (name, deck) pairs, PARALLEL at a time; the first failure fails the bench."""
    in_parallel(simulate, runs, PARALLEL)


def conversion(name, vdd):
    waves = measure.load(f"{name}.dat")
    (start, latch_rise, latch_fall), = measure.ran_conversions(waves, vdd, f"{name}_targets.dat")
    return waves, start, latch_rise, latch_fall


# THRESHOLD

def threshold_row(waves, vdd, start, latch_rise, latch_fall, target_a, target_b):
    """(polarity, held difference, V_int at the latch, flag) of one run."""
    if target_a == target_b:
        raise MeasureError("a pair of equal levels has no polarity")
    time = vector(waves, "time")
    held_a, held_b = (value_at(time, vector(waves, f"xunit.sense_{side}"), start - 10e-9) for side in "ab")
    polarity = "pos" if target_a > target_b else "neg"
    difference = held_a - held_b if polarity == "pos" else held_b - held_a
    if difference <= 0:
        raise MeasureError(f"the held levels {held_a:.4f} and {held_b:.4f} V are not in the order set")
    vint = value_at(time, vector(waves, "xunit.vint"), latch_rise)
    flag = value_at(time, vector(waves, "flag"), latch_fall + 0.5e-6) > vdd / 2
    return polarity, difference, vint, flag


def column_threshold(vdd):
    runs = []
    for suffix, vref_level, pairs in THRESHOLD_SETTINGS:
        extra = f"\n.param vref_level={vref_level}"
        runs += [(f"step{index}{suffix}", deck(f"step{index}{suffix}", a, b, 20.2, extra))
                 for index, (a, b) in enumerate(pairs)]
    simulate_all(runs)
    printed = []
    for suffix, _, pairs in THRESHOLD_SETTINGS:
        printed += threshold_figures(vdd, suffix, pairs)
    return printed


def threshold_figures(vdd, suffix, pairs):
    """Each polarity's threshold from the runs stepNsuffix of the pairs, against the VREF they had."""
    printed = []
    rows = {"pos": [], "neg": []}
    vrefs = []
    for index, (target_a, target_b) in enumerate(pairs):
        waves, start, latch_rise, latch_fall = conversion(f"step{index}{suffix}", vdd)
        polarity, difference, vint, flag = threshold_row(waves, vdd, start, latch_rise, latch_fall,
                                                         target_a, target_b)
        rows[polarity].append((difference, vint, flag))
        vrefs.append(value_at(vector(waves, "time"), vector(waves, "vref"), latch_rise))
        printed += [(f"step{index}{suffix}_difference_mv", 1e3 * difference),
                    (f"step{index}{suffix}_vint_mv", 1e3 * vint), (f"step{index}{suffix}_flag", float(flag))]
    vref = sum(vrefs) / len(vrefs)
    printed.append((f"vref{suffix}_mv", 1e3 * vref))
    for polarity in ("pos", "neg"):
        low, high, threshold = measure.stepped_threshold(rows[polarity], vref, polarity)
        printed += [(f"threshold_{polarity}_low_mv{suffix}", 1e3 * low),
                    (f"threshold_{polarity}_high_mv{suffix}", 1e3 * high),
                    (f"threshold_{polarity}_mv{suffix}", 1e3 * threshold)]
    return printed


# SUPPLY STEP

def pair_trips(waves, vdd, start, latch_rise):
    time = vector(waves, "time")
    trips = [measure.required_trip(time, vector(waves, f"xunit.pwm_{side}"), vdd, start, latch_rise, f"pixel {side}")
             for side in "ab"]
    return sorted(trips)


def step_moments(first, second):
    if second - first < STEP_AFTER_FIRST + STEP_BEFORE_SECOND:
        raise MeasureError(f"the pulse lasts {1e9 * (second - first):.0f} ns, too short for three steps")
    return {"after_first": first + STEP_AFTER_FIRST, "middle": (first + second) / 2,
            "before_second": second - STEP_BEFORE_SECOND}


def held_move(waves, side, moment):
    """How far a held node moves from just before a moment to HOLD_SETTLE after it."""
    time = vector(waves, "time")
    sense = vector(waves, f"xunit.sense_{side}")
    return value_at(time, sense, moment + HOLD_SETTLE) - value_at(time, sense, moment - 10e-9)


def step_figures(reference, stepped, vdd, moment):
    """Width change in V of ramp and each held node's move, of a stepped run against the reference."""
    waves, start, latch_rise, _ = reference
    time = vector(waves, "time")
    first, second = pair_trips(waves, vdd, start, latch_rise)
    slope = (value_at(time, vector(waves, "ramp"), second) - value_at(time, vector(waves, "ramp"), first)) / (
        second - first)
    width = time_above(time, vector(waves, "xunit.x"), vdd / 2, start, latch_rise)
    step_waves, step_start, step_rise, _ = stepped
    if abs(step_start - start) > 1e-9:
        raise MeasureError("the stepped run's ramp starts at another moment than the reference's")
    step_width = time_above(vector(step_waves, "time"), vector(step_waves, "xunit.x"), vdd / 2, step_start, step_rise)
    moves = {side: held_move(step_waves, side, moment) - held_move(waves, side, moment) for side in "ab"}
    return (step_width - width) * slope, moves, slope


def supply_step(vdd):
    reference = deck("reference", *STEP_PAIR, 20.2)
    simulate("reference", reference)
    reference_run = conversion("reference", vdd)
    waves, start, latch_rise, _ = reference_run
    moments = step_moments(*pair_trips(waves, vdd, start, latch_rise))
    runs = []
    for name in STEP_MOMENTS:
        extra = f".param supply_step={STEP_V} supply_step_at={moments[name]:.6e}"
        runs.append((name, deck(name, *STEP_PAIR, 20.2, extra)))
    simulate_all(runs)
    printed = []
    errors = []
    for name in STEP_MOMENTS:
        error, moves, slope = step_figures(reference_run, conversion(name, vdd), vdd, moments[name])
        errors.append(abs(error))
        printed += [(f"{name}_at_us", 1e6 * (moments[name] - start)), (f"{name}_width_change_mv", 1e3 * error),
                    (f"{name}_move_a_mv", 1e3 * moves["a"]), (f"{name}_move_b_mv", 1e3 * moves["b"])]
    printed += [("ramp_slope_mv_per_us", 1e-3 * slope), ("supply_step_error_mv", 1e3 * max(errors))]
    return printed


def main(argv):
    benches = {"column_threshold": column_threshold, "supply_step": supply_step, "column_crowd": column_crowd}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: line_bench.py {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.chdir(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError, OSError) as error:
        print(f"line_bench.py: SIGNOFF_VDD and SIGNOFF_DIR must be set: {error}", file=sys.stderr)
        return 2
    try:
        link_sequencer(ROOT)
        printed = benches[argv[1]](vdd)
    except (BenchError, MeasureError, OSError) as error:
        print(f"line_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
