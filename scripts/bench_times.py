#!/usr/bin/env python3
"""Bench run times from a sign-off tree"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


# Deck benches log to run.log, command benches to command.log
LOGS = ("run.log", "command.log")


def run_seconds(folder, log="run.log"):
    """Seconds from a run's command file to its log's last write, and to its post script's log."""
    start = (folder / f"{log}.cmd").stat().st_mtime
    stop = (folder / log).stat().st_mtime
    post = folder / "post.log"
    if post.exists():
        stop = max(stop, post.stat().st_mtime)
    if stop < start:
        raise ValueError(f"{folder}: {log} is older than its command")
    return stop - start


def bench_times(root):
    """{bench: (runs, seconds)} for every run folder under each spec folder of the tree."""
    found = defaultdict(lambda: [0, 0.0])
    commands = [(path, log) for log in LOGS for path in Path(root).rglob(f"{log}.cmd")]
    for command, log in sorted(commands):
        folder = command.parent
        parts = folder.relative_to(root).parts
        if "spec" not in parts or len(parts) < parts.index("spec") + 3:
            continue
        bench = parts[parts.index("spec") + 1]
        if not (folder / log).exists():
            raise ValueError(f"{folder}: no {log}, so the run never ended")
        found[bench][0] += 1
        found[bench][1] += run_seconds(folder, log)
    if not found:
        raise ValueError(f"{root}: no bench runs under a spec folder")
    return {bench: tuple(value) for bench, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="sign-off output folders, such as build/signoff/klatick")
    args = parser.parse_args()
    total = 0.0
    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    try:
        for root in args.roots:
            print(f"bench_times: reading {root}", file=sys.stderr)
            name = Path(root).name
            for bench, (runs, seconds) in sorted(bench_times(root).items()):
                total += seconds
                print(f"| {name} {bench} | {runs} | {seconds / 60:.1f} |")
    except (OSError, ValueError) as problem:
        sys.exit(f"bench_times: {problem}")
    print(f"| Total | | {total / 60:.1f} |")


if __name__ == "__main__":
    main()
