#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.dac import DacDataError, dnl, read_codes  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)


class PlotError(RuntimeError):
    """A result the datasheet needs is missing or unreadable."""


def figures_of(path):
    """Return the 'name = number' lines of a bench log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {name: float(value) for name, value in FIGURE.findall(path.read_text())}
    if not found:
        raise PlotError(f"{path} has no figures")
    return found


def drift_points(tree, bench, pattern):
    """Return {corner: [(x, f_mhz)]} from the drift bench's printed frequencies."""
    points = {}
    for corner in CORNERS:
        values = figures_of(tree / "spec" / bench / corner / "command.log")
        found = []
        for name, value in values.items():
            match = re.fullmatch(pattern, name)
            if match:
                found.append((float(match.group(1).replace("v", ".")), value))
        if len(found) != 3:
            raise PlotError(f"{bench} at {corner} printed {len(found)} frequencies, not 3")
        points[corner] = sorted(found)
    return points


def plot_drift(points, labels, xlabel, title, path, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, values in points.items():
        axes.plot([x for x, _ in values], [f for _, f in values], "o-", color=COLOURS[corner], label=labels[corner])
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("OSC frequency (MHz)")
    axes.set_title(f"{title}\n{run}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_wake(tree, path, run):
    wave = read_wrdata(str(tree / "spec" / "wake" / "tt" / "wake.txt"))
    time = [t * 1e6 for t in wave.time]
    stop = next((k for k, t in enumerate(time) if t > 25.0), len(time))
    figure, rows = plt.subplots(4, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for axes, name in zip(rows, ["en", "osc", "clk_ready", "clkout"]):
        axes.plot(time[:stop], wave[name][:stop], linewidth=0.7)
        axes.set_ylabel(name.upper(), fontsize=8)
        axes.set_ylim(-0.1, 1.4)
        axes.grid(True, alpha=0.3)
    rows[-1].set_xlabel("time (us)")
    rows[0].set_title(f"Wake-up at tt, 27 C, 1.2 V\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_dnl(tree, path, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    folders = sorted((tree / "spec" / "dac").glob("tt_sample_*"))
    if not folders:
        raise PlotError(f"no tt samples of the DAC bench under {tree}")
    for folder in folders:
        try:
            listing = read_codes(folder / "dac_codes.txt")
        except DacDataError as error:
            raise PlotError(str(error)) from error
        values = dnl(listing.passes["up"])
        axes.plot(range(1, len(values) + 1), values, color="tab:blue", alpha=0.3, linewidth=0.7)
    axes.axhline(0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code (step from code - 1)")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"DAC DNL, extracted array, {len(folders)} mismatch samples at tt\n{run}", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_model_curves(path):
    """Return {(corner, temp_c): [(code, f_mhz)]} at 1.2 V from the model's code CSV."""
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make model-curves")
    curves = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                if row["figure"] != "model":
                    raise PlotError(f"{path}: a row is labelled {row['figure']}, not model")
                key = (row["corner"], float(row["temp_c"]))
                curves.setdefault(key, []).append((int(row["code"]), float(row["frequency_mhz"])))
            except (KeyError, ValueError) as error:
                raise PlotError(f"{path}: unreadable row {row}") from error
    if not curves:
        raise PlotError(f"{path} holds no rows")
    return curves


def trim_points(tree, corner):
    """Return [(code, f_mhz)] of every mismatch sample's measured codes at a corner."""
    points = []
    for folder in sorted((tree / "spec" / "trim").glob(f"{corner}_sample_*")):
        text = (folder / "post.log").read_text() if (folder / "post.log").is_file() else ""
        points += [(int(code), float(f)) for code, f in re.findall(r"code (\d+) at ([\d.]+) MHz", text)]
    if not points:
        raise PlotError(f"no trim samples at {corner} under {tree}")
    return points


def plot_codes(curves, tree, path, run, model_run):
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for corner in CORNERS:
        model = sorted(curves.get((corner, {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}[corner]), []))
        if not model:
            raise PlotError(f"no model curve at {corner}")
        axes.plot([c for c, _ in model], [f for _, f in model], color=COLOURS[corner], label=f"{corner} model")
        points = trim_points(tree, corner)
        axes.plot([c for c, _ in points], [f for _, f in points], ".", color=COLOURS[corner], alpha=0.25,
                  markersize=3, label=f"{corner} transistors, 20 samples")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("OSC frequency (MHz)")
    axes.set_title(f"Frequency against code, before trim\nmodel: {model_run}; transistors: {run}", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff",
                        help="folder with the klatick and trim_array sign-off trees")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model", help="model-curves output")
    parser.add_argument("--run", required=True, help="name of the CI run, printed on every plot")
    parser.add_argument("--model-run", default="make model-curves", help="name of the model's parameter run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    macro = arguments.signoff / "klatick"
    array = arguments.signoff / "trim_array"
    run = arguments.run

    try:
        print("plot_datasheet: frequency against temperature", flush=True)
        labels = {"tt": "tt", "ss_cold": "ss, wcs passives", "ff_hot": "ff, bcs passives"}
        plot_drift(drift_points(macro, "temperature", r"f_1v2_(\d+)c_mhz"), labels, "temperature (C)",
                   "Frequency against temperature, trimmed at 27 C and 1.2 V", arguments.out / "temperature.png", run)

        print("plot_datasheet: frequency against supply", flush=True)
        labels = {"tt": "tt, 27 C", "ss_cold": "ss, wcs passives, 0 C", "ff_hot": "ff, bcs passives, 70 C"}
        plot_drift(drift_points(macro, "supply", r"f_(\dv\d+)_\d+c_mhz"), labels, "supply (V)",
                   "Frequency against supply, trimmed at 1.2 V", arguments.out / "supply.png", run)

        print("plot_datasheet: wake-up waveform", flush=True)
        plot_wake(macro, arguments.out / "wake.png", run)

        print("plot_datasheet: DNL of the extracted array", flush=True)
        plot_dnl(array, arguments.out / "dnl.png", run)

        print("plot_datasheet: frequency against code", flush=True)
        curves = read_model_curves(arguments.model / "frequency_code.csv")
        plot_codes(curves, macro, arguments.out / "codes.png", run, arguments.model_run)
    except (PlotError, OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")
    print(f"plot_datasheet: curves written to {arguments.out}")


if __name__ == "__main__":
    main()
