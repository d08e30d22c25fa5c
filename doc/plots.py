import argparse
import math
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402


class PlotError(Exception):
    pass


CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]
COLORS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728", "fs_hot": "#9467bd"}
INL_SUPPLY = "1.6"
INL_CHAINS = 9
FULL_SCALE_US = 8.0
MC_CORNER = "ss_cold"
MC_SAMPLES = 40
DECISION_PAIRS_MV = [30, 90]
CONVERSION_US = (21.5, 41.5)  # the second whole conversion, as the power bench averages it
PHASES_US = [("reset", 0, 2), ("exposure", 2, 6), ("ramp", 6, 17), ("latch", 17, 18), ("reset", 18, 20)]
CROWD_CORNERS = ["ss_cold", "ff_hot"]
CROWD_WINDOW_NS = (-300, 600)  # about the crowd's first trip
CROWD_RECORD = "low.dat"  # the column whose ten neighbours sit at 0.37 V
CROWD_RAMP = "ramp"
CROWD_COMPARATOR = "xcol.xarray.xu2.pwm_a"  # a neighbour at 0.37 V
CROWD_PAIR = "xcol.xarray.xu1."  # the pair (0.432, 0.368)
SIZE_IN = (8, 5)
DPI = 100


# RUN FOLDER RECORDS

def read_corners(path=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff",
                                    "corners.limits.toml")):
    """The corners of the locked limits, each a table with its name and vdd."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: no corners ({error})") from None
    return corners


def read_post(path):
    """Figures printed by a bench's measurement, one 'name = value' line each."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
            if not match:
                raise PlotError(f"{path}:{number}: not a line 'name = value'")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is not finite")
            if name in figures:
                raise PlotError(f"{path}:{number}: {name} printed twice")
            figures[name] = value
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def required(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def inl_curve(path):
    """Held levels (mV) and pulse widths (us) of the inl bench's chains, by level, and its INL in %."""
    figures = read_post(path)
    chains = sorted(match.group(1) for match in map(re.compile(r"(xu\d+_[ab])_held_mv").fullmatch, figures)
                    if match)
    if len(chains) != INL_CHAINS:
        raise PlotError(f"{path}: {len(chains)} chains with a held level, expected {INL_CHAINS}")
    points = sorted((figures[f"{chain}_held_mv"], required(figures, f"{chain}_width_us", path)) for chain in chains)
    held, width = (np.array(column) for column in zip(*points))
    return held, width, required(figures, "inl_pct", path)


def best_fit_residual(held, width):
    slope, offset = np.polyfit(held, width, 1)
    return width - (slope * held + offset)


def mc_thresholds(spec):
    """Threshold of each mismatch sample, A above B and B above A (mV), in sample order."""
    folder = os.path.join(spec, "mc")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder")
    samples = {}
    for name in os.listdir(folder):
        match = re.fullmatch(rf"{MC_CORNER}_sample_(\d+)", name)
        if match:
            samples[int(match.group(1))] = os.path.join(folder, name, "post.log")
    if sorted(samples) != list(range(1, MC_SAMPLES + 1)):
        raise PlotError(f"{folder}: samples {sorted(samples)} of {MC_CORNER}, expected 1 to {MC_SAMPLES}")
    positive, negative = [], []
    for number in sorted(samples):
        figures = read_post(samples[number])
        positive.append(required(figures, "threshold_pos_mv", samples[number]))
        negative.append(required(figures, "threshold_neg_mv", samples[number]))
    return np.array(positive), np.array(negative)


def flag_share(positive, negative, difference):
    """Share of samples that flag a pair difference (mV, A minus B), signed."""
    difference = np.atleast_1d(np.asarray(difference, dtype=float))
    share = np.zeros(difference.shape)
    above = difference > 0
    share[above] = np.mean(positive[None, :] < difference[above, None], axis=1)
    share[~above] = np.mean(negative[None, :] < -difference[~above, None], axis=1)
    return share


def supply_window(path, start_us, stop_us):
    """Time from the window's start (us) and current drawn from VDD (uA) of the supply record."""
    try:
        waves = measure.load(path)
        time = measure.vector(waves, "time")
        branch = measure.vector(waves, "vsupply#branch")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    start, stop = 1e-6 * start_us, 1e-6 * stop_us
    if time[0] > start or time[-1] < stop:
        raise PlotError(f"{path}: the record spans {1e6 * time[0]:.2f} to {1e6 * time[-1]:.2f} us, "
                        f"not {start_us} to {stop_us} us")
    inside = time[(time > start) & (time < stop)]
    moments = np.concatenate([[start], inside, [stop]])
    current = -1e6 * np.interp(moments, time, branch)
    return 1e6 * (moments - start), current


def corner_thresholds(unit_spec, column_spec):
    """Thresholds (mV, A above B and B above A) at every corner: the unit with the bench ramp, from the model
    bench's search on the extracted unit, and the column with its own ramp, from column_threshold."""
    unit, column = {}, {}
    for corner in CORNERS:
        path = os.path.join(unit_spec, "model", corner, "command.log")
        figures = read_post(path)
        unit[corner] = (required(figures, "unit_threshold_pos_mv", path),
                        required(figures, "unit_threshold_neg_mv", path))
        path = os.path.join(column_spec, "column_threshold", corner, "command.log")
        figures = read_post(path)
        column[corner] = (required(figures, "threshold_pos_mv", path), required(figures, "threshold_neg_mv", path))
    return unit, column


VREFS = [(0.2, "_vref0p2"), (0.4, ""), (0.6, "_vref0p6")]


def vref_thresholds(unit_spec, column_spec):
    """Thresholds (mV, A above B and B above A) at VREF 0.2, 0.4 and 0.6 V: the column's at every corner from
    column_threshold, and the model's at tt from the model bench, with the extracted unit's parameters."""
    column = {}
    for corner in CORNERS:
        path = os.path.join(column_spec, "column_threshold", corner, "command.log")
        figures = read_post(path)
        column[corner] = [(required(figures, f"threshold_pos_mv{suffix}", path),
                           required(figures, f"threshold_neg_mv{suffix}", path)) for _, suffix in VREFS]
    path = os.path.join(unit_spec, "model", "tt", "command.log")
    figures = read_post(path)
    model = [(required(figures, f"model_threshold_pos_mv_vref{name}", path),
              required(figures, f"model_threshold_neg_mv_vref{name}", path)) for name in ("0p2", "0p4", "0p6")]
    return column, model


def crowd_window(path, vdd):
    """RAMP, a crowd comparator's output and the (0.432, 0.368) pair's pwm_b and X about the crowd's trip.

    Time is in ns from the crowd comparator's first fall after ramp start; RAMP is given as its departure (mV)
    from the straight line through it over the first 200 ns of the window.
    """
    try:
        waves = measure.load(path)
        time = measure.vector(waves, "time")
        start = measure.first_crossing(time, measure.vector(waves, "ramp_start"), vdd / 2, +1, 0)
        if start is None:
            raise PlotError(f"{path}: RAMP_START never rises")
        crowd = measure.vector(waves, CROWD_COMPARATOR)
        trip = measure.first_crossing(time, crowd, vdd / 2, -1, start)
        if trip is None:
            raise PlotError(f"{path}: {CROWD_COMPARATOR} never trips")
        traces = {name: measure.vector(waves, name) for name in (CROWD_RAMP, CROWD_PAIR + "pwm_b", CROWD_PAIR + "x")}
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    low, high = (trip + 1e-9 * edge for edge in CROWD_WINDOW_NS)
    if time[0] > low or time[-1] < high:
        raise PlotError(f"{path}: the record does not span {CROWD_WINDOW_NS} ns about the crowd's trip")
    inside = (time >= low) & (time <= high)
    moments = time[inside]
    ramp = traces[CROWD_RAMP][inside]
    early = moments < low + 200e-9
    slope, offset = np.polyfit(moments[early], ramp[early], 1)
    return {"time_ns": 1e9 * (moments - trip), "ramp_mv": 1e3 * (ramp - (slope * moments + offset)),
            "crowd": crowd[inside], "pwm_b": traces[CROWD_PAIR + "pwm_b"][inside],
            "x": traces[CROWD_PAIR + "x"][inside]}


def supply_curve(path):
    """Frequency (Hz) and supply-to-RAMP gain (dB) of a ramp_gen_psrr record; '#' lines are notes."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0][:2] != ["frequency", "gain_db"]:
        raise PlotError(f"{path}: the first line is not a header starting with frequency gain_db")
    try:
        rows = np.array([[float(field) for field in fields[:2]] for fields in lines[1:]])
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if len(rows) < 2 or np.any(np.diff(rows[:, 0]) <= 0) or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path}: fewer than two rows, frequency not rising, or a value not finite")
    return rows[:, 0], rows[:, 1]


def time_mean(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2) / (time[-1] - time[0]))


# FIGURES

def new_figure(rows=1, ratios=None):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    return figure, axes


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {path}")


def plot_inl(curves, path):
    figure, (top, bottom) = new_figure(2, [2, 1])
    for corner, (held, width, inl_pct) in curves.items():
        label = f"{corner}, INL {inl_pct:.3f} %"
        top.plot(held, width, "o-", color=COLORS[corner], markersize=4, linewidth=1, label=label)
        bottom.plot(held, 1e3 * best_fit_residual(held, width), "o-", color=COLORS[corner], markersize=4,
                    linewidth=1)
    top.set_ylabel("pulse width (us)")
    top.set_title(f"Pulse width against held pixel voltage, {INL_SUPPLY} V")
    top.legend(loc="upper left")
    top.grid(True, alpha=0.3)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_xlabel("held pixel voltage (mV)")
    bottom.set_ylabel("residual (ns)")
    bottom.grid(True, alpha=0.3)
    limit = FULL_SCALE_US * 1e3 * 0.01
    bottom.set_ylim(-limit, limit)
    save(figure, path)


def plot_scurve(positive, negative, path):
    from statistics import NormalDist

    figure, axis = new_figure()
    span = max(DECISION_PAIRS_MV) + 30
    difference = np.linspace(-span, span, 2 * 10 * span + 1)
    axis.plot(difference, flag_share(positive, negative, difference), color="black", linewidth=1.2,
              label=f"share of {len(positive)} samples that flag")
    for sign, thresholds, name in ((1, positive, "A above B"), (-1, negative, "B above A")):
        mean, sigma = float(np.mean(thresholds)), float(np.std(thresholds, ddof=1))
        side = difference[sign * difference > 0]
        gaussian = NormalDist(mean, sigma)
        axis.plot(side, [gaussian.cdf(sign * value) for value in side], "--",
                  color="#1f77b4" if sign > 0 else "#d62728", linewidth=1,
                  label=f"Gaussian, {name}: {mean:.1f} mV, sigma {sigma:.2f} mV")
    for pair in DECISION_PAIRS_MV:
        for value in (-pair, pair):
            axis.axvline(value, color="gray", linestyle=":", linewidth=1)
            axis.text(value, 1.04, f"{value:+d}", ha="center", fontsize=8, color="gray")
    axis.set_xlim(-span, span)
    axis.set_ylim(-0.02, 1.1)
    axis.set_xlabel("pair difference V_A - V_B (mV)")
    axis.set_ylabel("flag probability")
    axis.legend(loc="center", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_histogram(positive, negative, path):
    figure, axis = new_figure()
    both = np.concatenate([positive, negative])
    bins = np.arange(2 * math.floor(np.min(both) / 2), 2 * math.ceil(np.max(both) / 2) + 2, 2.0)
    labels = [f"{name}: mean {np.mean(thresholds):.1f} mV, sigma {np.std(thresholds, ddof=1):.2f} mV"
              for thresholds, name in ((positive, "A above B"), (negative, "B above A"))]
    axis.hist([positive, negative], bins=bins, color=["#1f77b4", "#d62728"], label=labels)
    axis.set_xlabel("edge threshold (mV)")
    axis.set_ylabel(f"samples of {len(positive)}")
    axis.set_title(f"Edge threshold, {len(positive)} mismatch samples at {MC_CORNER}")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_supply(time, current, path):
    mean = time_mean(time, current)
    figure, axis = new_figure()
    top = max(float(np.max(current)), mean) * 1.15
    for number, (name, start, stop) in enumerate(PHASES_US):
        if number % 2:
            axis.axvspan(start, stop, color="gray", alpha=0.12, linewidth=0)
        axis.text((start + stop) / 2, top * 0.97, name, ha="center", va="top", fontsize=8)
    axis.plot(time, current, color="black", linewidth=0.8, label="VDD current")
    axis.axhline(mean, color="#d62728", linestyle="--", linewidth=1, label=f"mean {mean:.2f} uA")
    axis.set_xlim(0, CONVERSION_US[1] - CONVERSION_US[0])
    axis.set_ylim(0, top)
    axis.set_xlabel(f"time from {CONVERSION_US[0]} us, second conversion (us)")
    axis.set_ylabel("current from VDD (uA)")
    axis.set_title("Supply current over one conversion, tt")
    axis.legend(loc="center left", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_supply_rejection(before, after, path):
    figure, axes = new_figure()
    for label, (frequency, gain), style in (("line capacitance on VDD (before)", before, "--"),
                                            ("line capacitance on VSS", after, "-")):
        axes.semilogx(frequency, gain, style, color=COLORS["tt"], linewidth=1.2, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply to RAMP (dB)")
    axes.set_title("Supply to RAMP of ramp_gen, RAMP_START low, 1.7 pF of line, tt, extracted")
    axes.legend(loc="upper left")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


def plot_corner_thresholds(unit, column, path):
    figure, axis = new_figure()
    places = np.arange(len(CORNERS))
    for offset, (name, values, color) in enumerate((("unit, bench ramp at 50 mV/us", unit, "#7f7f7f"),
                                                     ("column, its own ramp", column, "#1f77b4"))):
        for side, marker in ((0, "o"), (1, "s")):
            axis.plot(places + 0.12 * (2 * offset - 1), [values[corner][side] for corner in CORNERS], marker,
                      color=color, markersize=6, fillstyle="full" if side == 0 else "none",
                      label=f"{name}, {'A above B' if side == 0 else 'B above A'}")
    for limit in (57, 63):
        axis.axhline(limit, color="#1f77b4", linestyle=":", linewidth=1)
    axis.axhline(60, color="black", linewidth=0.5)
    axis.set_xticks(places, CORNERS)
    axis.set_ylabel("edge threshold (mV)")
    axis.set_title("Edge threshold at the four corners, extracted layout")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_vref_thresholds(column, model, path):
    figure, axis = new_figure()
    vrefs = np.array([vref for vref, _ in VREFS])
    colors = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728", "fs_hot": "#9467bd"}
    for corner in CORNERS:
        for side, marker in ((0, "o"), (1, "s")):
            axis.plot(vrefs, [values[side] for values in column[corner]], marker + "-", color=colors[corner],
                      markersize=5, linewidth=0.8, fillstyle="full" if side == 0 else "none",
                      label=f"column, {corner}" if side == 0 else None)
    axis.plot(vrefs, [values[0] for values in model], "--", color="#7f7f7f", linewidth=1,
              label="model, unit with the bench ramp, tt")
    for centre, tolerance in ((30, 3), (60, 3), (90, 4.5)):
        axis.errorbar([centre / 150], [centre], yerr=[tolerance], color="black", capsize=6, linewidth=0,
                      elinewidth=1)
    axis.plot(vrefs, 150 * vrefs, ":", color="black", linewidth=0.8, label="0.15 VREF")
    axis.set_xlabel("VREF (V)")
    axis.set_ylabel("edge threshold (mV)")
    axis.set_title("Edge threshold against VREF, extracted column (filled A above B, open B above A)")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_crowd(windows, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, len(windows), figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    for column, (corner, window) in enumerate(windows.items()):
        time = window["time_ns"]
        axes[0][column].plot(time, window["ramp_mv"], color="#1f77b4", linewidth=1)
        axes[0][column].set_title(f"{corner}")
        axes[1][column].plot(time, window["crowd"], color="#2ca02c", linewidth=1)
        axes[2][column].plot(time, window["pwm_b"], color="#9467bd", linewidth=1, label="pwm_b")
        axes[2][column].plot(time, window["x"], color="#d62728", linewidth=1, label="X")
        axes[2][column].set_xlabel("time from the crowd's trip (ns)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("RAMP off line (mV)")
    axes[1][0].set_ylabel("neighbour pwm_a (V)")
    axes[2][0].set_ylabel("pair (V)")
    axes[2][0].legend(loc="center right", fontsize=8)
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run of the edge unit.")
    parser.add_argument("run", nargs="?", default="build/signoff/edge_unit", help="the run folder")
    parser.add_argument("--column", default="build/signoff/edge_column", help="the column's run folder")
    parser.add_argument("--blocks", default="build/signoff/edge_blocks", help="the leaf blocks' run folder")
    parser.add_argument("--before", default="doc/ramp_gen_psrr_before.dat",
                        help="supply to RAMP of the earlier ramp_gen, for comparison")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    options = parser.parse_args(argv[1:])

    # Every input is read before the first PNG is written, so a broken run leaves the old set whole.
    spec = os.path.join(options.run, "spec")
    try:
        if not os.path.isdir(spec):
            raise PlotError(f"{spec}: no such folder")
        if not os.path.isdir(options.out):
            raise PlotError(f"{options.out}: no such folder")
        curves = {corner: inl_curve(os.path.join(spec, "inl", f"{corner}_vdd_{INL_SUPPLY}", "post.log"))
                  for corner in CORNERS}
        positive, negative = mc_thresholds(spec)
        time, current = supply_window(os.path.join(spec, "power", "tt", "supply.dat"), *CONVERSION_US)
        column_spec = os.path.join(options.column, "spec")
        unit_thresholds, column_thresholds = corner_thresholds(spec, column_spec)
        vref_column, vref_model = vref_thresholds(spec, column_spec)
        supplies = {corner["name"]: corner["vdd"] for corner in read_corners()}
        windows = {corner: crowd_window(os.path.join(column_spec, "column_crowd", corner, CROWD_RECORD),
                                        supplies[corner]) for corner in CROWD_CORNERS}
        rejection = (supply_curve(options.before),
                     supply_curve(os.path.join(options.blocks, "spec", "ramp_gen_psrr", "tt", "psrr.dat")))
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    # Matplotlib is imported only here, so the parsing tests need NumPy alone.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.style.use("default")
    plt.rcParams.update({"font.family": "DejaVu Sans", "font.size": 9, "axes.titlesize": 10})

    plot_inl(curves, os.path.join(options.out, "pulse_width_inl.png"))
    plot_scurve(positive, negative, os.path.join(options.out, "threshold_scurve.png"))
    plot_histogram(positive, negative, os.path.join(options.out, "threshold_histogram.png"))
    plot_supply(time, current, os.path.join(options.out, "supply_current.png"))
    plot_corner_thresholds(unit_thresholds, column_thresholds, os.path.join(options.out, "threshold_corners.png"))
    plot_crowd(windows, os.path.join(options.out, "column_crowd.png"))
    plot_vref_thresholds(vref_column, vref_model, os.path.join(options.out, "threshold_vref.png"))
    plot_supply_rejection(*rejection, os.path.join(options.out, "supply_rejection.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
