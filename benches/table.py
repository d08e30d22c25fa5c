import re
import sys

LINE = re.compile(r"^conv(\d+)_pair(\d+)_(\w+) = (\S+)$")


def read(path):
    pairs = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                conversion, pair, name, value = match.groups()
                pairs.setdefault((int(conversion), int(pair)), {})[name] = float(value)
    if not pairs:
        raise SystemExit(f"{path}: no pair figures")
    return pairs


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: table.py POST_LOG")
    pairs = read(argv[1])
    print(f"{'conv':>4} {'pair':>4} {'A mV':>7} {'B mV':>7} {'width us':>9} {'flag':>4} {'expected':>8} {'slope mV/us':>11}")
    wrong = 0
    for (conversion, pair), figures in sorted(pairs.items()):
        missing = {"va_mv", "vb_mv", "width_us", "flag", "expected"} - set(figures)
        if missing:
            raise SystemExit(f"conversion {conversion} pair {pair}: no {', '.join(sorted(missing))}")
        mark = "" if figures["flag"] == figures["expected"] else "  wrong"
        wrong += bool(mark)
        slope = f"{figures['slope_mv_per_us']:11.2f}" if "slope_mv_per_us" in figures else f"{'-':>11}"
        print(f"{conversion:4d} {pair:4d} {figures['va_mv']:7.1f} {figures['vb_mv']:7.1f} {figures['width_us']:9.3f}"
              f" {int(figures['flag']):4d} {int(figures['expected']):8d} {slope}{mark}")
    print(f"wrong flags: {wrong}")


if __name__ == "__main__":
    main(sys.argv)
