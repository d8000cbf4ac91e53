"""Comparator block bench at the sign-off corners"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.trip import TripDataError, corner_shifts, printed_values, trip_table  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECK = ROOT / "benches/blocks/comparator_block.sp"

# Process, cap corner and supply of each sign-off corner; the temperature is swept
CORNERS = {
    "tt": ("tt", "cap_typ", 1.2),
    "ss_cold": ("ss", "cap_wcs", 1.08),
    "ff_hot": ("ff", "cap_bcs", 1.32),
}

# Crossings that the specification's ranges allow, each at one temperature
CROSSINGS = {
    "ss_low_cold": ("ss", "cap_typ", 1.08, 0),
    "ff_low_hot": ("ff", "cap_typ", 1.08, 70),
    "sf": ("sf", "cap_typ", 1.2, 27),
    "fs": ("fs", "cap_typ", 1.2, 27),
    "ff_cap_wcs": ("ff", "cap_wcs", 1.2, 27),
    "ss_cap_bcs": ("ss", "cap_bcs", 1.2, 27),
}
FIGURES = ["period_us", "vtrip", "vref", "ramp_trip", "vg", "vg_trip", "vdiode", "idiode_na", "delay_ns", "width_ns", "idd_na"]
INIT = "set num_threads=1\n" + "".join(f"osdi {OSDI / name}\n" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"])


def corner_deck(text, process, cap, vdd, temp):
    """The bench deck with the kit's model sections, supply and temperature."""
    if not PDK.is_dir():
        raise TripDataError(f"no kit at {PDK}")
    title, body = text.split("\n", 1)
    models = (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n.lib {MODELS}/cornerCAP.lib {cap}\n"
              f".include {CELLS}\n")
    body, count = re.subn(r"^\.param vdd=.*$", f".param vdd={vdd:g}\n.temp {temp:g}", body, flags=re.M)
    if count != 1:
        raise TripDataError("no .param vdd line in the bench deck")
    if "$ROOT/circuits/" not in body:
        raise TripDataError("the bench deck includes no $ROOT/circuits/ file")
    return title + "\n" + models + body.replace("$ROOT/", f"{ROOT}/")


def run(directory, deck):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(INIT)
    (directory / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory, capture_output=True, text=True)
    (directory / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"Timestep too small|aborted|Unable to find", result.stdout + result.stderr):
        raise TripDataError(f"ngspice failed in {directory}")
    return result.stdout


def loop_point(name, process, cap, vdd, temp, work):
    print(f"running {name} (mos_{process}, {cap}, {vdd:g} V) at {temp:g} C", flush=True)
    text = run(work / f"{name}_{temp:g}", corner_deck(DECK.read_text(), process, cap, vdd, temp))
    return printed_values(text, FIGURES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS) + list(CROSSINGS))
    parser.add_argument("--temps", nargs="+", type=float, default=[0, 27, 70])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build/blocks/comparator")
    parser.add_argument("--table", type=Path, help="also write the results as a reStructuredText table")
    args = parser.parse_args()

    # List every point, tt at each temperature first
    temps = set(args.temps) | {CROSSINGS[name][3] for name in args.corners if name in CROSSINGS}
    points = [("tt", "tt", "cap_typ", 1.2, temp) for temp in sorted(temps)]
    for name in args.corners:
        if name in CORNERS:
            points += [(name, *CORNERS[name], temp) for temp in args.temps if name != "tt"]
        else:
            points.append((name, *CROSSINGS[name]))

    # Run the loop at every point
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda point: loop_point(*point, args.work), points))
    loops = {(point[0], point[4]): result for point, result in zip(points, results)}

    # Split each shift from tt at the same temperature
    # The diode's part is its own VGS shift in the loop, at the current it carries there
    shifts = corner_shifts({key: value["vtrip"] for key, value in loops.items()},
                           {key: value["vdiode"] for key, value in loops.items()})
    print()
    print(f"{'corner':12} {'temp':>5} {'V_trip':>8} {'shift':>7} {'diode':>7} {'rest':>7} {'VREF':>7} {'VG':>6} {'VG trip':>7} "
          f"{'I_diode':>7} {'t_d':>6} {'pulse':>6} {'period':>7} {'I_dd':>6}")
    print(f"{'':12} {'C':>5} {'V':>8} {'mV':>7} {'mV':>7} {'mV':>7} {'V':>7} {'V':>6} {'V':>7} {'nA':>7} {'ns':>6} {'ns':>6} {'us':>7} {'nA':>6}")
    for (name, temp), value in loops.items():
        total, part, rest = shifts[(name, temp)]
        print(f"{name:12} {temp:5g} {value['vtrip']:8.4f} {total * 1e3:+7.1f} {part * 1e3:+7.1f} {rest * 1e3:+7.1f} "
              f"{value['vref']:7.4f} {value['vg']:6.3f} {value['vg_trip']:7.3f} {value['idiode_na']:7.1f} "
              f"{value['delay_ns']:6.1f} {value['width_ns']:6.1f} {value['period_us']:7.4f} {value['idd_na']:6.0f}")


    # Write the table for the documents
    # The console table pads its columns, so the documents take this one instead of parsing it.
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(trip_table(loops, shifts))
        print(f"table written to {args.table}")


if __name__ == "__main__":
    try:
        main()
    except TripDataError as error:
        print(f"comparator block bench failed: {error}", file=sys.stderr)
        sys.exit(1)
