import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError, first_crossing, time_above, value_at, vector  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Each corner runs this command at once with the others, so two runs of one corner at a time keep
# eight ngspice on eight cores.
PARALLEL = 2

# Pairs of the threshold search (A, B in V): differences of 54 to 66 mV in steps of 2.4 mV, each once a
# polarity, with common modes spread over the window.
THRESHOLD_PAIRS = [(0.279, 0.225), (0.238, 0.2944), (0.3122, 0.251), (0.264, 0.3276), (0.341, 0.395),
                   (0.4128, 0.354), (0.367, 0.4282), (0.446, 0.38), (0.5154, 0.459), (0.472, 0.5308),
                   (0.5486, 0.485), (0.498, 0.564)]

# The supply step: a 90 mV pair at the bottom of the window, where the line's capacitance to VSS is
# least if it is a MOS capacitor, stepped up by 20 mV just after its first trip, in the middle of its
# pulse, and 100 ns before its second trip.
STEP_PAIR = (0.29, 0.2)
STEP_V = 0.020
STEP_AFTER_FIRST = 20e-9
STEP_BEFORE_SECOND = 100e-9
STEP_MOMENTS = ("after_first", "middle", "before_second")
HOLD_SETTLE = 300e-9


class BenchError(Exception):
    pass


# DECKS

def deck(name, level_a, level_b, stop_us, extra=""):
    """One conversion of one unit on ramp_gen, with the rest of the line's load."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.exists(os.environ.get(variable, "")):
            raise BenchError(f"{variable} does not name a file")
    if not os.path.exists(KIT_CELLS):
        raise BenchError(f"{KIT_CELLS}: no such file")
    probes = ("ramp ramp_start flag_latch pd_ramp flag xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b "
              "xunit.x xunit.vint vref")
    return f"""* {name}: one unit on the column's ramp generator
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {KIT_CELLS}
.include {ROOT}/benches/conversion.inc
.model seq_logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/rtl/edge_seq.vvp"]
.include {ROOT}/spice/edge_column.spice
{extra}
* GENERATOR AND LINE
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp ramp_gen
xline ramp 0 ramp_line_load
xsink_ramp ibias_ramp bias_sink
vvramp_lo vramp_lo_source 0 0.15
rvramp_lo vramp_lo_source vramp_lo 1k

* UNIT
xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd_a pd_b flag edge_unit
xsink ibias bias_sink
vlevel_a level_a 0 {level_a:.6f}
vlevel_b level_b 0 {level_b:.6f}
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save {probes}
tran 10n {stop_us}u
wrdata {name}.dat {probes}
echo level_a {level_a:.6f} > {name}_targets.dat
echo level_b {level_b:.6f} >> {name}_targets.dat
echo conversions 1 >> {name}_targets.dat
.endc
.end
"""


def simulate(name, text):
    with open(f"{name}.sp", "w") as handle:
        handle.write(text)
    with open(f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log, stderr=subprocess.STDOUT)
    with open(f"{name}.log") as log:
        lines = log.read().splitlines()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} on {name}.sp (see {name}.log)")
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}.sp: {line.strip()}")
    return name


def simulate_all(runs):
    """Runs the (name, deck) pairs, PARALLEL at a time; the first failure fails the bench."""
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        for future in [pool.submit(simulate, name, text) for name, text in runs]:
            future.result()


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
    runs = [(f"step{index}", deck(f"step{index}", a, b, 20.2)) for index, (a, b) in enumerate(THRESHOLD_PAIRS)]
    simulate_all(runs)
    printed = []
    rows = {"pos": [], "neg": []}
    vrefs = []
    for index, (target_a, target_b) in enumerate(THRESHOLD_PAIRS):
        waves, start, latch_rise, latch_fall = conversion(f"step{index}", vdd)
        polarity, difference, vint, flag = threshold_row(waves, vdd, start, latch_rise, latch_fall,
                                                         target_a, target_b)
        rows[polarity].append((difference, vint, flag))
        vrefs.append(value_at(vector(waves, "time"), vector(waves, "vref"), latch_rise))
        printed += [(f"step{index}_difference_mv", 1e3 * difference), (f"step{index}_vint_mv", 1e3 * vint),
                    (f"step{index}_flag", float(flag))]
    vref = sum(vrefs) / len(vrefs)
    printed.append(("vref_mv", 1e3 * vref))
    for polarity in ("pos", "neg"):
        low, high, threshold = measure.stepped_threshold(rows[polarity], vref, polarity)
        printed += [(f"threshold_{polarity}_low_mv", 1e3 * low), (f"threshold_{polarity}_high_mv", 1e3 * high),
                    (f"threshold_{polarity}_mv", 1e3 * threshold)]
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
    benches = {"column_threshold": column_threshold, "supply_step": supply_step}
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
        printed = benches[argv[1]](vdd)
    except (BenchError, MeasureError, OSError) as error:
        print(f"line_bench.py: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
