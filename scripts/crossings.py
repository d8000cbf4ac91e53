#!/usr/bin/env python3
"""Block benches at the process, supply and temperature crossings"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.macro import KIT_CELLS, MODELS, write_spiceinit  # noqa: E402

# name, MOS section, capacitor section, resistor section, supply, temperature
CROSSINGS = [
    ("ss_1v08_0c", "mos_ss", "cap_typ", "res_typ", 1.08, 0),
    ("ff_1v08_70c", "mos_ff", "cap_typ", "res_typ", 1.08, 70),
    ("sf_1v2_27c", "mos_sf", "cap_typ", "res_typ", 1.2, 27),
    ("fs_1v2_27c", "mos_fs", "cap_typ", "res_typ", 1.2, 27),
    ("ff_passives_wcs", "mos_ff", "cap_wcs", "res_wcs", 1.2, 27),
    ("ss_passives_bcs", "mos_ss", "cap_bcs", "res_bcs", 1.2, 27),
]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\b", re.M)


def judge_pulse(found):
    events = found.get("cmp_events")
    ok = events is not None and events > 0 and found.get("osc_pulses") == events == found.get("osc_full_pulses")
    widths = [value for name, value in found.items() if name.startswith("osc_width_ns_event")]
    summary = f"{events} CMP events, {found.get('osc_full_pulses')} whole OSC pulses"
    if widths:
        summary += f", OSC {min(widths):.1f} to {max(widths):.1f} ns wide"
    return ok, summary


def judge_ready(found):
    names = ["ready_after_osc16_ns", "ready_before_osc17_ns", "ready_after_osc16_2_ns", "ready_before_osc17_2_ns"]
    values = [found.get(name) for name in names]
    ok = all(value is not None and value > 0 for value in values)
    shown = ", ".join("none" if value is None else f"{value:.1f}" for value in values)
    return ok, f"CLK_READY after edge 16 and before edge 17, both wake-ups: {shown} ns"


def judge_disable(found):
    partial = found.get("sweep_partial_pulses")
    ok = partial == 0 and "run_failed" not in found
    return ok, (f"{partial} partial OSC or CLKOUT pulses over the EN sweep, OSC high "
                f"{found.get('sweep_osc_high_min_ns')} to {found.get('sweep_osc_high_max_ns')} ns")


def judge_comparator(found):
    period, vtrip = found.get("period_us"), found.get("vtrip")
    ok = period is not None and vtrip is not None and period > 0
    if not ok:
        return False, "no whole period"
    return True, (f"period {period:.4f} us, V_trip {vtrip:.4f} V, t_d {found.get('delay_ns')} ns, "
                  f"OSC {found.get('width_ns')} ns")


def judge_dac(found):
    dnl, nonmonotonic = found.get("dnl_lsb"), found.get("nonmonotonic")
    ok = dnl is not None and nonmonotonic == 0 and dnl <= 0.5
    return ok, f"DNL {dnl} LSB, {nonmonotonic} non-monotonic steps, LSB {found.get('lsb_na')} nA"


# block, bench under benches/, how to judge it
BENCHES = [
    ("pulse generator", "blocks/pulse_generator_block.sp", judge_pulse),
    ("ready logic", "blocks/ready_logic_block.sp", judge_ready),
    ("power control", "blocks/power_disable_sweep.sp", judge_disable),
    ("comparator and divider", "blocks/comparator_block.sp", judge_comparator),
    ("trim DAC", "dac.sp", judge_dac),
]


def corner_text(text, crossing):
    """A bench's text moved to the crossing: model sections, supply and temperature."""
    _, mos, cap, res, vdd, temp = crossing
    if "cornerMOSlv.lib" not in text:
        title, _, body = text.partition("\n")
        text = (f"{title}\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerCAP.lib cap_typ\n"
                f".include {KIT_CELLS}\n{body}")
    text = re.sub(r"(cornerMOSlv\.lib\s+)mos_tt(_mismatch)?", rf"\g<1>{mos}", text)
    text = re.sub(r"(cornerCAP\.lib\s+)cap_typ", rf"\g<1>{cap}", text)
    text = re.sub(r"^\.param (vdd|vsup)=1\.2\b", rf".param \g<1>={vdd:g}", text, flags=re.M)
    text = re.sub(r"^\.param temp_c=27\b", f".param temp_c={temp:g}", text, flags=re.M)
    text = re.sub(r"^\.temp 27\b", f".temp {temp:g}", text, flags=re.M)
    if not re.search(r"^\.(temp|param temp_c)\b", text, re.M):
        text = text.replace("\n", f"\n.temp {temp:g}\n", 1)
    return text.replace("\n", f"\n.lib {MODELS}/cornerRES.lib {res}\n", 1)


def dac_text(text, crossing, folder):
    """The DAC sign-off deck with the kit and array lines that sign-off would add."""
    head = f".include {folder}/circuits/trim_array.sp\n"
    if "circuits/trim_switches.sp" not in text:
        head += f".include {folder}/circuits/trim_switches.sp\n"
    title, _, body = text.partition("\n")

    # Take one fixed mismatch sample, as every sign-off run of this deck does: with the nominal
    # models the chained sweep lands on a false operating point at code 8 even after a fresh solve
    text = corner_text(f"{title}\n{head}.option seed=1\n{body}", crossing)
    return re.sub(r"(cornerMOSlv\.lib\s+)(mos_\w\w)\b", r"\g<1>\g<2>_mismatch", text)


def prepare(folder):
    """A copy of the circuits and benches, with $ROOT pointing at the copy."""
    if folder.exists():
        shutil.rmtree(folder)
    for part in ["circuits", "benches"]:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "build/rtl", folder / "build/rtl")
    for path in list((folder / "circuits").glob("*.sp")) + list((folder / "benches").rglob("*.sp")):
        path.write_text(path.read_text().replace("$ROOT", str(folder)))
    for place in [folder / "benches", folder / "benches/blocks"]:
        write_spiceinit(place)


def run_one(folder, crossing, block, bench, judge):
    """Run one bench at one crossing; a failed run or a missing figure fails the case."""
    path = folder / "benches" / bench
    original = path.read_text()
    path.write_text(dac_text(original, crossing, folder) if bench == "dac.sp" else corner_text(original, crossing))
    print(f"crossings: {crossing[0]} {block} running", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if bench == "dac.sp" and done.returncode == 0:
        post = subprocess.run([sys.executable, str(ROOT / "benches/dac_post.py")], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(path.parent)))
        log += post.stdout + post.stderr
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if done.returncode != 0:
        return crossing[0], block, bench, False, f"ngspice failed (exit {done.returncode})"
    ok, summary = judge(found)

    # The power control sweep reruns a stalled step at a shorter step itself
    if "Timestep too small" in log:
        summary += "; a stalled step was rerun by the bench"
    return crossing[0], block, bench, ok, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--only", help="run only the blocks whose name contains this text")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    # Each crossing gets its own copy, since the benches are rewritten in place
    jobs = []
    for crossing in CROSSINGS:
        folder = (ROOT / args.out / crossing[0]).resolve()
        prepare(folder)
        for block, bench, judge in BENCHES:
            if not args.only or args.only in block:
                jobs.append((folder, crossing, block, bench, judge))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job), jobs))

    failed = 0
    print("| Crossing | Block | Bench | Works | Figures |")
    print("|---|---|---|---|---|")
    for name, block, bench, ok, summary in results:
        failed += not ok
        print(f"| {name} | {block} | benches/{bench} | {'yes' if ok else 'NO'} | {summary} |")
    print(f"crossings: {len(results) - failed} of {len(results)} cases work")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
