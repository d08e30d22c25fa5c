import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


CYCLE = 1e-6
VREF = 0.4


# WAVEFORM FILES

def load(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise MeasureError(f"{path}: the first line is not a header starting with time")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(~np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveform file") from None


# SIGNAL PRIMITIVES

def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1), falling (-1) or either (0), by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for i in index:
        rising = bool(above[i + 1])
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return found


def first_crossing(time, values, level, direction, start, stop=math.inf):
    for moment in crossings(time, values, level, direction):
        if start <= moment <= stop:
            return moment
    return None


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(moment, time, values))


def time_above(time, values, level, start, stop):
    """Total time within [start, stop] that values spend above level."""
    if stop <= start:
        raise MeasureError("empty window")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    grid = np.union1d(grid, [t for t in crossings(time, values, level, 0) if start < t < stop])
    middle = np.interp((grid[1:] + grid[:-1]) / 2, time, values)
    return float(np.sum(np.diff(grid)[middle > level]))


def conversions(waves, vdd):
    """(ramp start, latch rise, latch fall) of every whole conversion in the record.

    The sequencer's outputs are held to its table: the ramp runs 12 cycles, the latch opens 11 cycles
    after ramp start for one cycle, and conversions follow each other every 20 cycles, or after a whole
    number of 25 or more where the sequencer slept or waited five cycles for a wake.
    """
    time = vector(waves, "time")
    ramp_start = vector(waves, "ramp_start")
    latch = vector(waves, "flag_latch")
    found = []
    for start in crossings(time, ramp_start, vdd / 2, +1):
        stop = first_crossing(time, ramp_start, vdd / 2, -1, start)
        rise = first_crossing(time, latch, vdd / 2, +1, start)
        fall = rise is not None and first_crossing(time, latch, vdd / 2, -1, rise)
        if stop is None or rise is None or not fall:
            continue
        for name, span, cycles in (("RAMP_START", stop - start, 12), ("FLAG_LATCH delay", rise - start, 11),
                                   ("FLAG_LATCH", fall - rise, 1)):
            if abs(span - cycles * CYCLE) > 0.05 * CYCLE:
                raise MeasureError(f"{name} lasts {1e6 * span:.3f} us from {1e6 * start:.3f} us, "
                                   f"not {cycles} cycles: the sequence is broken")
        if found:
            gap = (start - found[-1][0]) / CYCLE
            if abs(gap - round(gap)) > 0.05 or round(gap) != 20 and round(gap) < 25:
                raise MeasureError(f"conversions start {gap:.3f} cycles apart, not 20 or a whole 25 or more")
        found.append((start, rise, fall))
    if not found:
        raise MeasureError("no whole conversion (RAMP_START rise, FLAG_LATCH pulse) in the record")
    return found


def best_fit_inl(levels, widths):
    """Largest deviation of widths from their least-squares line, in the widths' unit."""
    if len(levels) < 3:
        raise MeasureError("a best-fit line needs three points or more")
    slope, offset = np.polyfit(levels, widths, 1)
    residual = np.asarray(widths) - (slope * np.asarray(levels) + offset)
    return float(np.max(np.abs(residual))), float(slope)


# BENCH FIGURES

def pair_figures(waves, vdd, unit, target_a, target_b, start, latch_rise, latch_fall, array="xcol."):
    return unit_figures(waves, vdd, f"{array}xu{unit}.", f"flag{unit}", target_a, target_b, start, latch_rise,
                        latch_fall, f"sign{unit}")


def unit_figures(waves, vdd, prefix, flag, target_a, target_b, start, latch_rise, latch_fall, sign=None):
    """One conversion of the unit whose nets start with prefix and whose latches drive the vectors flag and sign.

    SIGN is 1 where A's level is above B's, and is judged only where FLAG is 1 and the levels differ.
    """
    time = vector(waves, "time")
    half = vdd / 2
    ramp = vector(waves, "ramp")
    pwm_a = vector(waves, prefix + "pwm_a")
    pwm_b = vector(waves, prefix + "pwm_b")
    figures = {
        "va_mv": 1e3 * value_at(time, vector(waves, prefix + "sense_a"), start - 10e-9),
        "vb_mv": 1e3 * value_at(time, vector(waves, prefix + "sense_b"), start - 10e-9),
        "width_us": 1e6 * time_above(time, vector(waves, prefix + "x"), half, start, latch_rise),
        "flag": float(value_at(time, vector(waves, flag), latch_fall + 0.5e-6) > half),
    }
    trips = [first_crossing(time, pwm, half, -1, start, latch_rise) for pwm in (pwm_a, pwm_b)]
    for name, trip in zip(("a", "b"), trips):
        if trip is not None:
            figures[f"trip_{name}_us"] = 1e6 * (trip - start)
    if None not in trips:
        early, late = sorted(trips)
        if late - early < 0.2e-6:
            early, late = early - 0.5e-6, early + 0.5e-6
        figures["slope_mv_per_us"] = (value_at(time, ramp, late) - value_at(time, ramp, early)) / (late - early) / 1e3
    figures["expected"] = float(abs(target_a - target_b) > 0.060)
    if sign is not None:
        figures["sign"] = float(value_at(time, vector(waves, sign), latch_fall + 0.5e-6) > half)
        figures["wrong_sign"] = float(figures["flag"] == 1 and target_a != target_b
                                      and figures["sign"] != float(target_a > target_b))
    return figures, trips


def pix_rst_edge(waves, vdd, ramp_start):
    """PIX_RST before a ramp start: its level 20 ns and 200 ns after it crosses half the supply.

    The first conversion after reset has no PIX_RST edge, since reset holds PIX_RST high.
    """
    time = vector(waves, "time")
    pix_rst = vector(waves, "pix_rst")
    rise = first_crossing(time, pix_rst, vdd / 2, +1, ramp_start - 7e-6, ramp_start)
    if rise is None:
        raise MeasureError("PIX_RST does not rise in the 7 us before the last ramp start")
    return [("pix_rst_20ns_v", value_at(time, pix_rst, rise + 20e-9)),
            ("pix_rst_200ns_v", value_at(time, pix_rst, rise + 200e-9))]


def flags(directory, vdd):
    """The one unit of the flags deck at the pair the deck was run for, in every conversion."""
    path = os.path.join(directory, "targets.dat")
    pair, target_a, target_b = deck_pair(path)
    waves = load(os.path.join(directory, "flags.dat"))
    found = ran_conversions(waves, vdd, path)
    time = vector(waves, "time")
    printed = pix_rst_edge(waves, vdd, found[-1][0])
    wrong = wrong_sign = False
    moves = []
    for number, (start, latch_rise, latch_fall) in enumerate(found, start=1):
        figures, trips = unit_figures(waves, vdd, "xunit.", "flag", target_a, target_b, start, latch_rise,
                                      latch_fall, "sign")
        wrong_sign = wrong_sign or figures["wrong_sign"] == 1
        if None in trips:
            figures["missing_trips"] = float(trips.count(None))
        for side, trip in zip("ab", trips):
            if trip is not None:
                sense = vector(waves, f"xunit.sense_{side}")
                moves.append(value_at(time, sense, trip - 10e-9) - value_at(time, sense, start + 10e-9))
        wrong = wrong or figures["flag"] != figures["expected"]
        printed += [(f"conv{number}_pair{pair}_{name}", value) for name, value in figures.items()]
        if None not in trips:
            printed.append((f"conv{number}_latch_margin_us", 1e6 * (latch_rise - max(trips))))
    if not moves:
        raise MeasureError("neither comparator tripped in any conversion, so no hold movement was measured")
    printed.append(("hold_move_mv", 1e3 * max(abs(move) for move in moves)))
    printed.append(("wrong_flags", float(wrong)))
    printed.append(("wrong_signs", float(wrong_sign)))
    return printed


def deck_pair(path):
    """Pair index and levels of a one-unit deck, from its lines 'pair N', 'level_a A' and 'level_b B'."""
    rows = read_levels(path)
    for name in ("pair", "level_a", "level_b"):
        if len(rows.get(name, [])) != 1:
            raise MeasureError(f"{path}: expected one line '{name}' with one value")
    pair = rows["pair"][0]
    if pair != int(pair) or pair < 0:
        raise MeasureError(f"{path}: pair {pair:g} is not an index")
    return int(pair), rows["level_a"][0], rows["level_b"][0]


def read_levels(path):
    """Named rows of numbers, as a deck echoed them: one line 'name v0 v1 ...' each."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    rows = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                rows[fields[0]] = [float(field) for field in fields[1:]]
            except ValueError:
                raise MeasureError(f"{path}: a value of {fields[0]} is not a number") from None
    return rows


def load_targets(path):
    """Pixel levels of each pair, from the lines level_a and level_b of the deck's targets file."""
    levels = read_levels(path)
    if "level_a" not in levels or "level_b" not in levels or len(levels["level_a"]) != len(levels["level_b"]):
        raise MeasureError(f"{path}: expected one line each of level_a and level_b, of equal length")
    if not levels["level_a"]:
        raise MeasureError(f"{path}: no pairs")
    return list(zip(levels["level_a"], levels["level_b"]))


def ran_conversions(waves, vdd, path):
    """Every whole conversion of the record, which must be as many as the deck's line 'conversions N'."""
    count = read_levels(path).get("conversions")
    if not count or len(count) != 1 or count[0] != int(count[0]) or count[0] < 1:
        raise MeasureError(f"{path}: no line 'conversions N' with a whole number N")
    found = conversions(waves, vdd)
    if len(found) != int(count[0]):
        raise MeasureError(f"{len(found)} whole conversions in the record, the deck ran {int(count[0])}")
    return found


def single_conversion(waves, vdd):
    found = conversions(waves, vdd)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} whole conversions in a record that should hold one")
    return found[0]


def required_trip(time, pwm, vdd, start, stop, name):
    trip = first_crossing(time, pwm, vdd / 2, -1, start, stop)
    if trip is None:
        raise MeasureError(f"{name} never trips between ramp start and the latch")
    return trip


def ramp_slope(time, ramp, start):
    """Mean ramp slope over the pixel window (1 to 9 us after ramp start), V/s."""
    return (value_at(time, ramp, start + 9e-6) - value_at(time, ramp, start + 1e-6)) / 8e-6


def inl(directory, vdd):
    waves = load(os.path.join(directory, "inl.dat"))
    time = vector(waves, "time")
    ramp = vector(waves, "ramp")
    (start, latch_rise, _), = ran_conversions(waves, vdd, os.path.join(directory, "targets.dat"))
    printed = []
    levels, widths, moves = [], [], []
    for unit, side in INL_CHAINS:
        chain = f"{unit}.{side}"
        sense = vector(waves, f"{unit}.sense_{side}")
        pwm = vector(waves, f"{unit}.pwm_{side}")
        held = value_at(time, sense, start - 10e-9)
        trip = required_trip(time, pwm, vdd, start, latch_rise, chain)
        crossing = first_crossing(time, ramp, held, +1, start, latch_rise)
        if crossing is None:
            raise MeasureError(f"the ramp never reaches {chain}'s held level of {held:.4f} V")
        levels.append(held)
        widths.append(trip - start)
        moves.append(value_at(time, sense, trip - 10e-9) - value_at(time, sense, start + 10e-9))
        name = chain.replace(".", "_")
        printed += [(f"{name}_held_mv", 1e3 * held), (f"{name}_width_us", 1e6 * (trip - start)),
                    (f"{name}_delay_ns", 1e9 * (trip - crossing))]
    low_trip = required_trip(time, vector(waves, "xu0.pwm_a"), vdd, start, latch_rise, "xu0.a")
    held_sd = value_at(time, vector(waves, "xu0.xcomp_a_tail"), low_trip) - value_at(
        time, vector(waves, "xu0.xcomp_a_mirror"), low_trip)
    top = start + 10.5e-6
    tail_sd = vdd - value_at(time, vector(waves, "xu5.xcomp_a_tail"), top)
    printed += [("vsd_held_0p2", held_sd), ("vsd_tail_0p65", tail_sd),
                ("high_sense_mv", 1e3 * value_at(time, vector(waves, "xu5.sense_a"), top)),
                ("ramp_top_mv", 1e3 * value_at(time, ramp, top))]
    deviation, slope = best_fit_inl(levels, widths)
    full_scale = 8e-6
    printed += [("inl_ns", 1e9 * deviation), ("inl_pct", 100 * deviation / full_scale),
                ("gain_us_per_v", 1e6 * slope), ("hold_move_mv", 1e3 * max(abs(move) for move in moves))]
    return printed


def mc(directory, vdd):
    targets = load_targets(os.path.join(directory, "targets.dat"))
    waves = load(os.path.join(directory, "decisions.dat"))
    found = ran_conversions(waves, vdd, os.path.join(directory, "targets.dat"))
    if len(found) != len(targets) or len(found) < 2:
        raise MeasureError(f"{len(found)} conversions in decisions.dat, {len(targets)} levels in targets.dat")
    time = vector(waves, "time")
    ramp = vector(waves, "ramp")
    vint = vector(waves, "xunit.vint")
    dec = vector(waves, "xunit.dec")
    offsets, widths, finals, slopes = [], [], [], []
    correct = True
    for (target_a, target_b), (start, latch_rise, latch_fall) in zip(targets[:-1], found[:-1]):
        trips = []
        for side in ("a", "b"):
            held = value_at(time, vector(waves, f"xunit.sense_{side}"), start - 10e-9)
            trip = required_trip(time, vector(waves, f"xunit.pwm_{side}"), vdd, start, latch_rise, f"pixel {side}")
            trips.append(value_at(time, ramp, trip) - held)
        offsets.append(trips[0] - trips[1])
        widths.append(time_above(time, vector(waves, "xunit.x"), vdd / 2, start, latch_rise))
        finals.append(value_at(time, vint, latch_rise))
        slopes.append(ramp_slope(time, ramp, start))
        flag = value_at(time, vector(waves, "flag"), latch_fall + 0.5e-6) > vdd / 2
        correct = correct and flag == (abs(target_a - target_b) > 0.060)

    # Static edge trip from the last conversion: V_int is held while VREF sweeps up and down through it.
    start, latch_rise, _ = found[-1]
    vref = vector(waves, "vref_sweep")
    up = first_crossing(time, dec, vdd / 2, -1, start + 7.5e-6, latch_rise + 1e-6)
    down = up and first_crossing(time, dec, vdd / 2, +1, up, latch_rise + 1e-6)
    if up is None or not down:
        raise MeasureError("the edge comparator did not switch both ways while VREF swept past the held V_int")
    edge_offset = np.mean([value_at(time, vint, moment) - value_at(time, vref, moment) for moment in (up, down)])
    edge_trip = VREF + edge_offset

    gain, pedestal = np.polyfit(widths, finals, 1)
    if gain <= 0:
        raise MeasureError("the integrated voltage does not grow with the pulse width")
    slope = float(np.mean(slopes))
    offset = float(np.mean(offsets))
    base = slope * (edge_trip - pedestal) / gain
    return [("offset_a_minus_b_mv", 1e3 * offset), ("int_gain_v_per_us", 1e-6 * gain),
            ("int_pedestal_mv", 1e3 * pedestal), ("edge_offset_mv", 1e3 * edge_offset),
            ("ramp_slope_mv_per_us", 1e-3 * slope),
            ("threshold_pos_mv", 1e3 * (base - offset)), ("threshold_neg_mv", 1e3 * (base + offset)),
            ("all_correct", float(correct))]


def ramp_load(directory, vdd):
    """The same pair's pulse width with its neighbours dark (first conversion) and bright (second)."""
    waves = load(os.path.join(directory, "ramp_load.dat"))
    time = vector(waves, "time")
    found = conversions(waves, vdd)
    if len(found) != 2:
        raise MeasureError(f"{len(found)} whole conversions in a record that should hold two")
    printed, widths = [], []
    for case, (start, latch_rise, _) in zip(("dark", "bright"), found):
        width = time_above(time, vector(waves, "xcol.xarray.xu0.x"), vdd / 2, start, latch_rise)
        slope = ramp_slope(time, vector(waves, "ramp"), start)
        held = [value_at(time, vector(waves, f"xcol.xarray.xu0.sense_{side}"), start - 10e-9) for side in "ab"]
        neighbour = value_at(time, vector(waves, "xcol.xarray.xu1.sense_a"), start - 10e-9)
        widths.append(width * slope)
        printed += [(f"{case}_width_mv", 1e3 * width * slope), (f"{case}_slope_mv_per_us", 1e-3 * slope),
                    (f"{case}_difference_mv", 1e3 * (held[0] - held[1])), (f"{case}_neighbour_mv", 1e3 * neighbour)]
    printed.append(("pair_difference_mv", 1e3 * abs(widths[0] - widths[1])))
    return printed


# COLUMN WITH ITS OWN RAMP

COLUMN = "xcol.xarray."
FULL_SCALE = 8e-6
RAMP_LEVELS = np.linspace(0.2, 0.6, 41)


def ramp_stop(waves, vdd, start):
    time = vector(waves, "time")
    stop = first_crossing(time, vector(waves, "ramp_start"), vdd / 2, -1, start)
    if stop is None:
        raise MeasureError(f"RAMP_START does not fall after the ramp start at {1e6 * start:.3f} us")
    return stop


def last_trip(time, pwm, vdd, start, stop):
    """Last fall of a comparator output within the ramp, so that a comparator turned back counts at its final trip."""
    falls = [moment for moment in crossings(time, pwm, vdd / 2, -1) if start <= moment <= stop]
    return falls[-1] if falls else None


def ramp_inl(time, ramp, start, stop):
    """Largest deviation of the ramp's crossing times of 0.2 to 0.6 V from their best-fit line, s."""
    moments = []
    for level in RAMP_LEVELS:
        moment = first_crossing(time, ramp, level, +1, start, stop)
        if moment is None:
            raise MeasureError(f"the ramp from {1e6 * start:.3f} us never reaches {level:.3f} V")
        moments.append(moment)
    deviation, _ = best_fit_inl(RAMP_LEVELS, moments)
    return deviation


def wake_time(time, pd, bias, vdd, settled_at, tolerance=1e-3):
    """Time from PD's last fall before settled_at until the bias line last leaves its level at settled_at by tolerance."""
    falls = [moment for moment in crossings(time, pd, vdd / 2, -1) if moment < settled_at]
    if not falls:
        raise MeasureError(f"PD does not fall before {1e6 * settled_at:.3f} us, so the record has no wake")
    fall = falls[-1]
    deviation = np.abs(bias - value_at(time, bias, settled_at))
    leaves = [moment for moment in crossings(time, deviation, tolerance, -1) if fall <= moment <= settled_at]
    if leaves:
        return leaves[-1] - fall, fall
    if value_at(time, deviation, fall) > tolerance:
        raise MeasureError("the bias line is away from its final level at the wake but never comes back")
    return 0.0, fall


def wake_figures(waves, vdd, lines, start):
    """Wake of each named bias line before the ramp start start, in us, with the time from PD's fall to it."""
    time = vector(waves, "time")
    pd = vector(waves, "pd")
    printed = []
    for name, node in lines:
        settle, fall = wake_time(time, pd, vector(waves, node), vdd, start - 10e-9)
        printed.append((f"{name}_wake_us", 1e6 * settle))
    printed.append(("wake_to_ramp_us", 1e6 * (start - fall)))
    return printed


def standby(directory, vdd):
    """The one conversion after the wake of a unit that slept from power-up: its decision and its bias line's wake."""
    path = os.path.join(directory, "targets.dat")
    _, target_a, target_b = deck_pair(path)
    waves = load(os.path.join(directory, "standby.dat"))
    (start, latch_rise, latch_fall), = ran_conversions(waves, vdd, path)
    figures, _ = unit_figures(waves, vdd, "xunit.", "flag", target_a, target_b, start, latch_rise, latch_fall, "sign")
    printed = [(f"wake_{name}", value) for name, value in figures.items()]
    # The pin is read, not the unit's own bias line: it follows the line through the closed switch, and a
    # fault that leaves the switch out also leaves no inner line to probe.
    printed += wake_figures(waves, vdd, [("unit", "ibias")], start)
    wrong = figures["flag"] != figures["expected"] or figures["wrong_sign"] == 1
    printed.append(("wake_wrong", float(wrong)))
    return printed


def column_flags(directory, vdd):
    waves = load(os.path.join(directory, "column_flags.dat"))
    path = os.path.join(directory, "targets.dat")
    targets = load_targets(path)
    found = ran_conversions(waves, vdd, path)
    time = vector(waves, "time")
    ramp = vector(waves, "ramp")
    printed = pix_rst_edge(waves, vdd, found[-1][0])
    wrong = wrong_signs = 0
    deviations, margins, slopes = [], [], []
    for number, (start, latch_rise, latch_fall) in enumerate(found, start=1):
        stop = ramp_stop(waves, vdd, start)
        latest = -math.inf
        for unit, (target_a, target_b) in enumerate(targets):
            figures, trips = pair_figures(waves, vdd, unit, target_a, target_b, start, latch_rise, latch_fall, COLUMN)
            if None in trips:
                figures["missing_trips"] = float(trips.count(None))
            if figures["flag"] != figures["expected"]:
                wrong += 1
            wrong_signs += int(figures["wrong_sign"])
            if "slope_mv_per_us" in figures:
                slopes.append(figures["slope_mv_per_us"])
            for name, value in figures.items():
                printed.append((f"conv{number}_pair{unit}_{name}", value))
            for side in "ab":
                trip = last_trip(time, vector(waves, f"{COLUMN}xu{unit}.pwm_{side}"), vdd, start, stop)
                if trip is None:
                    raise MeasureError(f"conversion {number}: comparator {side} of unit {unit} never trips in its ramp")
                latest = max(latest, trip)
        deviation = ramp_inl(time, ramp, start, stop)
        deviations.append(100 * deviation / FULL_SCALE)
        margins.append(1e6 * (latch_rise - latest))
        printed += [(f"conv{number}_ramp_inl_pct", deviations[-1]), (f"conv{number}_latch_margin_us", margins[-1])]
    if not slopes:
        raise MeasureError("no pair has both trips before the latch, so no ramp slope was measured")
    printed += wake_figures(waves, vdd, [("unit", COLUMN + "xu0.vbp"), ("ramp_gen", "xcol.xgen.vbpr")], found[-1][0])
    printed += [("wrong_flags", float(wrong)), ("wrong_signs", float(wrong_signs)),
                ("ramp_inl_pct", max(deviations)), ("latch_margin_us", min(margins)),
                ("slope_min_mv_per_us", min(slopes)), ("slope_max_mv_per_us", max(slopes))]
    return printed


def stepped_threshold(rows, vref, polarity):
    """Threshold from units at stepped differences: rows of (difference, V_int at the latch, flag), in V.

    The flags bracket the threshold between the largest unflagged and the smallest flagged difference, and
    V_int of those two units, interpolated to VREF, places it within the bracket.
    """
    rows = sorted(rows)
    if len(rows) < 2:
        raise MeasureError(f"{polarity}: fewer than two units")
    flagged = [flag for _, _, flag in rows]
    if not any(flagged):
        raise MeasureError(f"{polarity}: no unit is flagged, so the threshold lies above the stepped range "
                           f"(largest difference {1e3 * rows[-1][0]:.2f} mV)")
    if all(flagged):
        raise MeasureError(f"{polarity}: every unit is flagged, so the threshold lies below the stepped range "
                           f"(smallest difference {1e3 * rows[0][0]:.2f} mV)")
    first = flagged.index(True)
    if not all(flagged[first:]):
        pattern = "".join("1" if flag else "0" for flag in flagged)
        raise MeasureError(f"{polarity}: the flags in order of difference read {pattern}, not monotonic")
    (low, vint_low, _), (high, vint_high, _) = rows[first - 1], rows[first]
    if vint_high <= vint_low:
        raise MeasureError(f"{polarity}: V_int does not grow from {1e3 * low:.2f} to {1e3 * high:.2f} mV")
    threshold = low + (vref - vint_low) * (high - low) / (vint_high - vint_low)
    if not low - 0.5e-3 <= threshold <= high + 0.5e-3:
        raise MeasureError(f"{polarity}: V_int places the threshold at {1e3 * threshold:.2f} mV, outside the "
                           f"bracket of the flags, {1e3 * low:.2f} to {1e3 * high:.2f} mV")
    return low, high, threshold


# Columns of the crowd bench, one deck each with its own ramp_gen, and the cases: a pair in a crowd column
# against the same unit of the dark column.
CROWD_COLUMNS = ("dark", "low", "high", "bright")
CROWD_CASES = (("pair0_beside_370", "low", 0), ("pair0_beside_425", "high", 0), ("pair1_beside_370", "low", 1),
               ("pair2_beside_200", "bright", 2))
CROWD_UNITS = 12
CROWD_TAIL = 0.5e-6
CROWD_UNIT = "xcol.xarray.xu"


def lone_ramp_start(waves, vdd):
    """Ramp start of a record that stops inside its one ramp."""
    time = vector(waves, "time")
    line = vector(waves, "ramp_start")
    rises = crossings(time, line, vdd / 2, +1)
    if len(rises) != 1:
        raise MeasureError(f"RAMP_START rises {len(rises)} times in a record that should hold one ramp start")
    if any(moment > rises[0] for moment in crossings(time, line, vdd / 2, -1)):
        raise MeasureError("RAMP_START falls again inside the record")
    return rises[0]


def crowd_figures(records, vdd):
    """Crowd figures from one record a column, each of one ramp on its own ramp_gen."""
    missing = [column for column in CROWD_COLUMNS if column not in records]
    if missing:
        raise MeasureError(f"no record of the crowd column {', '.join(missing)}")
    half = vdd / 2
    starts = {column: lone_ramp_start(records[column], vdd) for column in CROWD_COLUMNS}
    if max(starts.values()) - min(starts.values()) > 1e-9:
        raise MeasureError("the crowd columns' ramps start at different moments")
    start = starts["dark"]
    printed = []

    # transitions of every comparator output
    transitions = {}
    for column in CROWD_COLUMNS:
        waves = records[column]
        time = vector(waves, "time")
        most = 0
        for unit in range(CROWD_UNITS):
            for side in "ab":
                pwm = vector(waves, f"{CROWD_UNIT}{unit}.pwm_{side}")
                most = max(most, sum(1 for moment in crossings(time, pwm, half, 0) if moment >= start))
        transitions[column] = most
        printed.append((f"{column}_transitions", float(most)))

    # line dip against the dark column's ramp
    dark_time = vector(records["dark"], "time")
    dark_ramp = vector(records["dark"], "ramp")
    running = dark_time >= start
    for column in CROWD_COLUMNS[1:]:
        waves = records[column]
        time = vector(waves, "time")
        ramp = np.interp(dark_time[running], time, vector(waves, "ramp"))
        below = np.max(dark_ramp[running] - ramp)
        neighbour = value_at(time, vector(waves, f"{CROWD_UNIT}3.sense_a"), start - 10e-9)
        printed += [(f"{column}_ramp_dip_mv", 1e3 * float(below)), (f"{column}_neighbour_mv", 1e3 * neighbour)]

    # pair widths
    errors = []
    for case, column, unit in CROWD_CASES:
        widths = {}
        prefix = f"{CROWD_UNIT}{unit}."
        for placed in ("dark", column):
            waves = records[placed]
            time = vector(waves, "time")
            end = time[-1]
            trips = []
            for side in "ab":
                trip = last_trip(time, vector(waves, prefix + f"pwm_{side}"), vdd, start, end)
                if trip is None:
                    raise MeasureError(f"{placed}: {prefix}pwm_{side} never trips in the record")
                trips.append(trip)
            if end - max(trips) < CROWD_TAIL:
                raise MeasureError(f"{placed}: the record ends {1e9 * (end - max(trips)):.0f} ns after the last trip "
                                   f"of {prefix[:-1]}, under {1e9 * CROWD_TAIL:.0f} ns")
            widths[placed] = time_above(time, vector(waves, prefix + "x"), half, start, end)
            if placed == "dark":
                early, late = sorted(trips)
                slope = (value_at(time, dark_ramp, late) - value_at(time, dark_ramp, early)) / (late - early)
        waves = records[column]
        held = [value_at(vector(waves, "time"), vector(waves, prefix + f"sense_{side}"), start - 10e-9) for side in "ab"]
        error = abs(widths[column] - widths["dark"]) * slope
        errors.append(error)
        printed += [(f"{case}_va_mv", 1e3 * held[0]), (f"{case}_vb_mv", 1e3 * held[1]),
                    (f"{case}_width_mv", 1e3 * widths[column] * slope),
                    (f"{case}_dark_width_mv", 1e3 * widths["dark"] * slope),
                    (f"{case}_slope_mv_per_us", 1e-3 * slope), (f"{case}_error_mv", 1e3 * error),
                    (f"{case}_transitions", float(transitions[column]))]
    printed += [("crowd_error_mv", 1e3 * max(errors)), ("crowd_transitions", float(max(transitions.values())))]
    return printed


def column_crowd(directory, vdd):
    """Crowd figures from the records COLUMN.dat of the crowd columns in directory."""
    return crowd_figures({column: load(os.path.join(directory, f"{column}.dat")) for column in CROWD_COLUMNS}, vdd)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("measure.py: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        printed = BENCHES[argv[1]](directory, vdd)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


INL_CHAINS = [(f"xu{unit}", side) for unit in range(5) for side in ("a", "b")][:9]
BENCHES = {"flags": flags, "inl": inl, "mc": mc, "ramp_load": ramp_load, "column_flags": column_flags,
           "standby": standby}

if __name__ == "__main__":
    sys.exit(main(sys.argv))
