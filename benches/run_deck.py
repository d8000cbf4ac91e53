#!/usr/bin/env python3
"""Run a whole-macro deck at the sign-off corner, then its figures script"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import KIT_CELLS, RunError, environment, run_with_retries, top_cells  # noqa: E402


def body_of(path):
    """The deck less its title, its own models, its top-level include and its vdd default."""
    lines = path.read_text().split("\n")[1:]
    kept = []
    for line in lines:
        if re.match(r"(?i)\s*\.(lib|include)\s", line) or re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            continue
        kept.append(line)
    return "\n".join(kept)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("post", type=Path)
    arguments = parser.parse_args()
    try:
        settings = environment()
        body = body_of(arguments.deck)
        head = "\n".join([f"{arguments.deck.stem} at {os.environ.get('SIGNOFF_CORNER', 'a corner')}",
                          f".include {settings['header']}", f".include {settings['netlist']}",
                          f".include {KIT_CELLS}", top_cells(with_counter=True)])
        attempt = run_with_retries(settings["dir"], arguments.deck.stem, head + "\n" + body)

        # Hand the written waveforms to the figures script
        done = subprocess.run([sys.executable, str(arguments.post)], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": settings["dir"]})
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            raise RunError(f"{arguments.post} failed: {done.stderr.strip() or done.stdout.strip()}")
        print(f"attempts = {attempt}")
        sys.stdout.write(done.stdout)
    except RunError as problem:
        sys.exit(f"run_deck: {problem}")


if __name__ == "__main__":
    main()
