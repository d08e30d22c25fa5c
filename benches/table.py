import argparse
import re

LINE = re.compile(r"^conv(\d+)_pair(\d+)_(\w+) = (\S+)$")
NEEDED = {"va_mv", "vb_mv", "width_us", "flag", "expected"}


def read(path):
    pairs = {}
    try:
        handle = open(path)
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror}") from None
    with handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                conversion, pair, name, value = match.groups()
                try:
                    pairs.setdefault((int(conversion), int(pair)), {})[name] = float(value)
                except ValueError:
                    raise SystemExit(f"{path}: {line.strip()}: not a number") from None
    if not pairs:
        raise SystemExit(f"{path}: no pair figures")
    return pairs


def gather(paths, count):
    """Pair figures of every log; each pair in one log only, and pairs 0 to count - 1 in every conversion."""
    pairs, source = {}, {}
    for path in paths:
        for key, figures in read(path).items():
            if key in pairs:
                raise SystemExit(f"conversion {key[0]} pair {key[1]} is in both {source[key]} and {path}")
            pairs[key], source[key] = figures, path
    for conversion in sorted({conversion for conversion, _ in pairs}):
        found = {pair for number, pair in pairs if number == conversion}
        if found != set(range(count)):
            missing = sorted(set(range(count)) - found)
            extra = sorted(found - set(range(count)))
            raise SystemExit(f"conversion {conversion}: pairs missing {missing}, pairs not expected {extra}")
    return pairs


def main():
    parser = argparse.ArgumentParser(description="Flags and pulse widths of the flags benches, one line a pair.")
    parser.add_argument("--pairs", type=int, default=12, help="pairs expected in every conversion")
    parser.add_argument("logs", nargs="+", help="post.log of each run")
    arguments = parser.parse_args()
    pairs = gather(arguments.logs, arguments.pairs)

    print(f"{'conv':>4} {'pair':>4} {'A mV':>7} {'B mV':>7} {'width us':>9} {'width mV':>9} {'flag':>4} "
          f"{'expected':>8} {'slope mV/us':>11}")
    wrong = 0
    for (conversion, pair), figures in sorted(pairs.items()):
        missing = NEEDED - set(figures)
        if missing:
            raise SystemExit(f"conversion {conversion} pair {pair}: no {', '.join(sorted(missing))}")
        mark = "" if figures["flag"] == figures["expected"] else "  wrong"
        wrong += bool(mark)
        if "slope_mv_per_us" in figures:
            slope = f"{figures['slope_mv_per_us']:11.2f}"
            width_mv = f"{figures['width_us'] * figures['slope_mv_per_us']:9.1f}"
        else:
            slope, width_mv = f"{'-':>11}", f"{'-':>9}"
        print(f"{conversion:4d} {pair:4d} {figures['va_mv']:7.1f} {figures['vb_mv']:7.1f} {figures['width_us']:9.3f}"
              f" {width_mv} {int(figures['flag']):4d} {int(figures['expected']):8d} {slope}{mark}")
    print(f"wrong flags: {wrong}")


if __name__ == "__main__":
    main()
