# ==============================================================================
# pn_balance.py : P/N twin balance of the extracted MDAC wiring
# ==============================================================================
import argparse
import csv
import re
import sys

from wiring import read

LIMIT = 2.0           # largest mismatch of a twin's total, %
COUPLINGS = 3         # largest couplings listed for each twin
GROUND = ("vss", "0")
SHARED = ("refp", "refn")                     # named like twins, drawn on the centre line

# every twin the balance must find in the netlist
REQUIRED = ["outp", "sump", "xota_o1p", "xota_d1p", "xota_s1p", "xota_zp",
            "botfp", "bot2p", "bot1p", "bot0p", "xota_rtp"]

RULES = [
    (r"xtrp_(.+)", r"xtrn_\1"),
    (r"rp(\d)p", r"rn\1n"),
    (r"rn(\d)p", r"rp\1n"),
    (r"selp(b?\d)", r"seln\1"),
    (r"(.+)p", r"\1n"),
]


def twin(net):
    """The N twin of a P net by its name, or None for a net of neither side."""
    if net in SHARED:
        return None
    for pattern, replace in RULES:
        if re.fullmatch(pattern, net):
            return re.sub(pattern, replace, net)
    return None


def balance(pairs, required=REQUIRED):
    """(P net, N net, P total, N total, mismatch %, couplings) in fF for
    every twin in the netlist. The couplings are the P net's largest, each
    against the N net's coupling to the twin of the same neighbour."""
    nets = set(pairs)
    missing = [net for net in required if net not in nets or twin(net) not in nets]
    if missing:
        raise KeyError(f"no twin in the netlist for {', '.join(missing)}")
    partner = {}
    for net in nets:
        other = twin(net)
        if other in nets and other != net:
            partner[net], partner[other] = other, net
    rows = []
    for p in sorted(n for n in partner if twin(n) == partner[n]):
        n = partner[p]
        total_p = sum(pairs[p].values()) * 1e15
        total_n = sum(pairs[n].values()) * 1e15
        mean = (total_p + total_n) / 2
        mismatch = 100.0 * (total_p - total_n) / mean if mean else 0.0
        neighbours = sorted(((c, other) for other, c in pairs[p].items() if other not in GROUND),
                            reverse=True)[:COUPLINGS]
        couplings = []
        for c, other in neighbours:
            other_n = partner.get(other, other)
            couplings.append((other, c * 1e15, other_n, pairs[n].get(other_n, 0.0) * 1e15))
        rows.append((p, n, total_p, total_n, mismatch, couplings))
    return rows


def write(rows, path, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generator}\n")
        out = csv.writer(handle)
        out.writerow(["net_p", "net_n", "total_p_fF", "total_n_fF", "mismatch_pct", "result",
                      "largest_couplings_p_against_n_fF"])
        for p, n, total_p, total_n, mismatch, couplings in rows:
            text = "; ".join(f"{a} {ca:.2f} / {b} {cb:.2f}" for a, ca, b, cb in couplings)
            out.writerow([p, n, f"{total_p:.2f}", f"{total_n:.2f}", f"{mismatch:+.2f}",
                          "pass" if abs(mismatch) <= LIMIT else "fail", text])


def main(argv=None):
    parser = argparse.ArgumentParser(description="P/N twin balance of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("csv")
    args = parser.parse_args(argv)
    rows = balance(read(args.netlist), REQUIRED)
    write(rows, args.csv, "P/N balance of the extracted MDAC wiring, make pn-balance, made by layout/pn_balance.py")
    failed = 0
    for p, n, total_p, total_n, mismatch, couplings in rows:
        result = "pass" if abs(mismatch) <= LIMIT else "FAIL"
        failed += result == "FAIL"
        print(f"{p:<12} {n:<12} {total_p:8.2f} {total_n:8.2f} {mismatch:+7.2f}%  {result}")
    worst = max(rows, key=lambda r: abs(r[4]))
    print(f"worst twin {worst[0]}/{worst[1]} {worst[4]:+.2f}%, {failed} of {len(rows)} over {LIMIT}%")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
