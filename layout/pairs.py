import argparse
import re
import sys

PAIRS = [("gp", "gn"), ("outp", "outn"), ("xota_x1", "xota_x2"), ("xota_z1", "xota_z2"), ("xota_x1s", "xota_x2s"),
         ("sensep", "sensen")]
LIMIT = 0.05

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
CAPACITOR = re.compile(rf"C\w*\s+(\S+)\s+(\S+)\s+({NUMBER})")
FLOATING = re.compile(rf"Rfloat\d+\s+\S+\s+0\s+{NUMBER}")
DEVICE = re.compile(r"[Xx]\w*\s")


class NetlistError(ValueError):
    pass


def totals(path):
    """Capacitance on each net, summed over every capacitor that touches it."""
    farads = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            line = line.strip()
            if not line or line[0] in "*+" or DEVICE.match(line) or line.lower().startswith((".subckt", ".end")):
                continue
            capacitor = CAPACITOR.fullmatch(line)
            if capacitor:
                first, second, value = capacitor.group(1), capacitor.group(2), float(capacitor.group(3))
                if value < 0:
                    raise NetlistError(f"{path}:{number}: negative capacitance: {line}")
                for net in {first, second}:
                    farads[net] = farads.get(net, 0.0) + value
                continue
            if FLOATING.fullmatch(line):
                continue
            raise NetlistError(f"{path}:{number}: unparsed line: {line}")
    return farads


def mismatch(first, second):
    """Difference over the smaller of the two."""
    return abs(first - second) / min(first, second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of each differential pair in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--pair", action="append", metavar="A,B", help="a pair of nets, instead of the core's")
    parser.add_argument("--limit", type=float, default=LIMIT * 100, help="percent")
    args = parser.parse_args(argv)
    pairs = [tuple(pair.split(",")) for pair in args.pair] if args.pair else PAIRS
    if any(len(pair) != 2 for pair in pairs):
        parser.error("a pair is two nets, A,B")

    try:
        farads = totals(args.netlist)
    except (OSError, NetlistError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 2

    failed = 0
    print(f"{'pair':<24} {'first fF':>10} {'second fF':>10} {'mismatch':>9}")
    for first, second in pairs:
        missing = [net for net in (first, second) if farads.get(net, 0.0) <= 0.0]
        if missing:
            print(f"{first + '/' + second:<24} missing net {', '.join(missing)}")
            failed += 1
            continue
        ratio = mismatch(farads[first], farads[second])
        verdict = "" if ratio * 100 <= args.limit else f"  over {args.limit:g} %"
        failed += bool(verdict)
        print(f"{first + '/' + second:<24} {farads[first] * 1e15:10.2f} {farads[second] * 1e15:10.2f} "
              f"{ratio * 100:8.2f}%{verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
