# ==============================================================================
# wiring.py : extracted wiring capacitance per net
# ==============================================================================
import argparse
import sys
from collections import defaultdict

from netlist import value

NETS = ["outp", "outn", "xota_o1p", "xota_o1n", "sump", "sumn",
        "botfp", "botfn", "bot2p", "bot2n", "bot1p", "bot1n", "bot0p", "bot0n",
        "xota_cmfb", "inp", "inn"]


def read(path):
    """Wiring capacitors of an extracted netlist as {net: {other net: farads}}.

    Every C element counts, to ground and to other nets alike. Device
    capacitors (cap_cmim) are subcircuit instances and are left out.
    """
    pairs = defaultdict(lambda: defaultdict(float))
    count = 0
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            tokens = line.split()
            if not tokens or tokens[0][0] not in "cC":
                continue
            if len(tokens) < 4:
                raise ValueError(f"{path}:{number}: capacitor without a value: {line.strip()}")
            a, b, farads = tokens[1].lower(), tokens[2].lower(), value(tokens[3])
            if farads < 0:
                raise ValueError(f"{path}:{number}: negative capacitance")
            pairs[a][b] += farads
            if b != a:
                pairs[b][a] += farads
            count += 1
    if not count:
        raise ValueError(f"{path}: no wiring capacitors")
    return pairs


def totals(pairs, nets):
    """(net, total, to vss, largest neighbour, its share) in fF for each net asked for."""
    rows = []
    for net in nets:
        if net not in pairs:
            raise KeyError(f"no wiring on net {net}")
        others = pairs[net]
        neighbours = sorted(((c, n) for n, c in others.items() if n not in ("vss", "0")),
                            reverse=True)
        top, name = neighbours[0] if neighbours else (0.0, "")
        rows.append((net, sum(others.values()) * 1e15,
                     (others.get("vss", 0.0) + others.get("0", 0.0)) * 1e15, name, top * 1e15))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance per net, extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", default=NETS)
    args = parser.parse_args(argv)
    print(f"{'net':<10} {'total fF':>9} {'to vss':>8}  largest neighbour")
    for net, total, ground, name, top in totals(read(args.netlist), args.nets):
        print(f"{net:<10} {total:9.1f} {ground:8.1f}  {name} {top:.1f}")


if __name__ == "__main__":
    sys.exit(main())
