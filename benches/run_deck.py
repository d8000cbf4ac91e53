#!/usr/bin/env python3
"""Run a whole-macro deck at the sign-off corner, then its figures script"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.drift import trim  # noqa: E402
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
    parser.add_argument("--trim", action="store_true", help="trim to 1.00 MHz first and run the deck at that code")
    arguments = parser.parse_args()
    try:
        settings = environment()
        body = body_of(arguments.deck)

        # Find the trimmed code at this corner and put it on the trim sources
        code = None
        if arguments.trim:
            code, _ = trim(settings, float(settings["vdd"]), float(settings["temp"]))
            for bit in range(6):
                level = "{vdd}" if (code >> bit) & 1 else "0"
                body, found = re.subn(rf"(?m)^VT{bit} TRIM{bit}_IN 0 \S+$", f"VT{bit} TRIM{bit}_IN 0 {level}", body)
                if found != 1:
                    raise RunError(f"{arguments.deck} has no single source VT{bit} for TRIM{bit}")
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
        if code is not None:
            print(f"code = {code}")
        sys.stdout.write(done.stdout)
    except RunError as problem:
        sys.exit(f"run_deck: {problem}")


if __name__ == "__main__":
    main()
