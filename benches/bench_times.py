#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py : wall time of each bench from a signoff run's folders
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path


def span(folder):
    """Seconds from the first to the last modification of any file under folder."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, no span")
    return max(times) - min(times)


def bench_times(root):
    """{bench: [seconds of each run]} for every run folder spec/BENCH/RUN under root."""
    found = {}
    for folder in sorted(Path(root).glob("spec/*/*/")):
        if folder.is_dir():
            found.setdefault(folder.parent.name, []).append(span(folder))
    if not found:
        raise ValueError(f"{root}: no run folders under spec/")
    return found


def table(roots):
    """Markdown rows: configuration, bench, runs, summed and longest wall minutes."""
    lines = ["| Configuration | Bench | Runs | Summed (min) | Longest (min) |", "|---|---|---|---|---|"]
    for root in roots:
        for bench, seconds in sorted(bench_times(root).items()):
            lines.append(f"| {Path(root).name} | {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} "
                         f"| {max(seconds) / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="wall time of each bench of signoff run folders")
    parser.add_argument("roots", nargs="+", help="build/signoff/NAME folders")
    arguments = parser.parse_args()
    try:
        print(table(arguments.roots))
    except ValueError as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
