#!/usr/bin/env python3
"""Model bench: the real-number model against the whole macro at codes 0, 32 and 63"""

import os
import sys
import tempfile
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.drift import NEXT_RISE, WAVES, bench_lines, code_lines  # noqa: E402
from benches.macro import KIT_CELLS, MODELS, ROOT, RunError, deck, environment, run, write_spiceinit  # noqa: E402
from measure.model import (CODES, SUPPLIES, TEMPERATURES, ModelDataError, agreement, code_scales,  # noqa: E402
                           compile_model, dac_parameters, loop_parameters, loop_point, parameter_text, printed,
                           ramp_capacitance, sweep)
from measure.trim import period_codes, settled_frequencies  # noqa: E402
from measure.waveform import crossings, read_wrdata  # noqa: E402

BLOCKS = ROOT / "benches/blocks"

# Clamp release in the loop deck, midway through its 1 ns edge
RELEASE = 0.3005e-6

# OSC pulses of a loop run; the period between the last two is measured
# The mirror loop's second period after wake-up was 0.27% short at 127 fingers and 1.6% at
# 158 at tt, and its third within 0.01% of the sixth. The loaded loop's second was within
# 0.03% of its fifth.
LOADED_PULSES = 3
MIRROR_PULSES = 4

# Loaded ramp capacitance that the design allows at tt, 27 C and 1.2 V (architecture, Principle)
RAMP_WINDOW = (0.33e-12, 0.36e-12)

# Code of the loop with the DAC
LOADED_CODE = 32

# Mirror fingers for the currents of codes 0 and 63, one unit each
MIRROR_FINGERS = (95, 158)

# Macro schedule: code 32 from wake-up for two periods, then 0 and 63 for two each
# The first period after a code change is up to 20% off, so the second is measured. The
# second period after wake-up was within 0.02% of the third at tt, ss_cold and ff_hot, and
# code 0 on its second period after code 32 within 0.03% of code 0 from wake-up at ss_cold.
SCHEDULE = [(3, 0), (5, 63)]
LAST_RISE = 7


def block_deck(settings, title, fragment, control):
    """Models and corner, sign-off's cells, the kit cells, one block deck and its control."""
    text = [title,
            f".include {settings['header']}",
            f".include {settings['netlist']}",
            f".include {KIT_CELLS}",
            f".include {ROOT / 'benches/bias_sink.sp'}",
            (BLOCKS / fragment).read_text(),
            *control, ".endc"]
    return "\n".join(text) + "\n.end\n"


def loop_control(points, pulses, fingers=()):
    """One transient of the ramp loop at each temperature and supply given, then at the last
    point once for each given finger count of the mirror."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    runs = [(point, None) for point in points] + [(points[-1], count) for count in fingers]
    for number, ((temp, vdd), count) in enumerate(runs):
        if count is not None:
            lines += [f"alterparam fingers = {count}", "reset"]
        lines += [f'echo "model: ramp loop at {temp:g} C and {vdd:g} V{f", {count} fingers" if count else ""}"',
                  f"option temp={temp:g}", f"alter VDD dc = {vdd:g}",
                  "delete all", "stop when v(osc_l) > 0.9", "tran 1n 20u 0 20n",
                  "let rises = 1",
                  f"while rises lt {pulses}",
                  *["  " + line.replace("v(osc)", "v(osc_l)") for line in NEXT_RISE],
                  "  let rises = rises + 1",
                  "end",
                  "delete all", "stop when v(osc_l) < 0.3", "resume",
                  f"wrdata loop_{number}.txt v(ramp) v(cmp) v(discharge) v(osc_l) v(dac_out) i(vsense)"]
    return lines


def dac_control(level, vdd):
    """Operating points of the DAC at codes 0 and 63, DAC_OUT held at the loop's level."""
    lines = [".control", f"alter VOUT dc = {level:.6g}"]
    for code in (0, 63):
        lines += [f'echo "model: DAC at code {code}"']
        for bit in range(6):
            lines.append(f"alter VT{bit} dc = {vdd if (code >> bit) & 1 else 0.0:g}")
        lines += ["op", f"let dac_code{code} = i(vout)", f"print dac_code{code}"]
    return lines


def power_control():
    """EN rising at 0.2 us, then RESET_B and the clamp's release."""
    return [".control", 'echo "model: power control wake-up"', "tran 1n 3u 0 20n",
            "set wr_singlescale", "set wr_vecnames", "wrdata power.txt v(en) v(clamp) v(reset_b)"]


def macro_control():
    """Code 32 from wake-up, then codes 0 and 63, each changed at an OSC rising edge."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             'echo "model: macro at code 32 from wake-up"',
             "stop when v(osc) > 0.9", "tran 1n 40u 0 20n",
             "let rises = 1", "let previous = 0",
             f"while rises lt {LAST_RISE}",
             "  let now = time[length(time) - 1]",
             "  if now - previous lt 1e-9",
             '    echo "model: the transient stopped at $&now s without reaching the next edge"',
             "    break",
             "  end",
             "  let previous = now"]
    for rise, code in SCHEDULE:
        lines += [f"  if rises eq {rise}",
                  f'    echo "model: macro at code {code}"',
                  *["    " + line for line in code_lines(f"{code}", "v(vdd)[length(time) - 1]")],
                  "  end"]
    lines += [*["  " + line for line in NEXT_RISE],
              "  let rises = rises + 1",
              "end",
              f"wrdata model_macro.txt {WAVES}"]
    return lines + [".endc"]


def grid():
    return [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]


def read_loops(folder, name, points, pulses, first=0):
    """Loop figures at every point of one loop run, from its given file on."""
    found = {}
    for number, (temp, vdd) in enumerate(points, start=first):
        wave = read_wrdata(str(folder / name / f"loop_{number}.txt"))
        found[(temp, vdd)] = loop_point(wave.time, wave["ramp"], wave["cmp"], wave["discharge"], wave["osc_l"],
                                        wave["i(vsense)"], wave["dac_out"], vdd, RELEASE, pulses)
    return found


def read_power(folder, vdd):
    """(t_reset, t_release): RESET_B's rise and the clamp's fall after EN rises."""
    wave = read_wrdata(str(folder / "power.txt"))
    enable = crossings(wave.time, wave["en"], 0.5 * vdd, "rising")
    reset = crossings(wave.time, wave["reset_b"], 0.5 * vdd, "rising")
    release = crossings(wave.time, wave["clamp"], 0.5 * vdd, "falling")
    if not enable or not reset or not release:
        raise ModelDataError("the power control run shows no EN rise, RESET_B rise or clamp release")
    return reset[0] - enable[0], release[0] - enable[0]


def loaded_loop(folder, settings, own):
    """The ramp loop with the DAC at code 32 at one point, then the DAC's currents at codes 0
    and 63 with DAC_OUT held at that loop's level: (loop point, i_base, i_lsb)."""
    (folder / "loaded").mkdir(exist_ok=True)
    run(folder / "loaded", "model_loop", block_deck(settings, "klatick model ramp loop with the DAC",
                                                    "model_loop_dac.sp", loop_control([own], LOADED_PULSES)),
        progress="model:")
    point = read_loops(folder, "loaded", [own], LOADED_PULSES)[own]
    log = run(folder, "model_dac", block_deck(settings, "klatick model DAC", "model_dac.sp",
                                              dac_control(point.dac_level, own[1])), progress="model:")
    values = printed(log, ["dac_code0", "dac_code63"])
    i_base, i_lsb = dac_parameters({0: values["dac_code0"], 63: values["dac_code63"]})
    return point, i_base, i_lsb


def run_model(folder, parameters, temp, vdd):
    """The model's frequency at codes 0, 32 and 63 in Icarus."""
    program = compile_model(folder / "klatick_model.vvp")
    print("model: running the model in Icarus", file=sys.stderr)
    return sweep(program, parameters, temp, vdd, CODES, log=folder / "model_sweep.log")


def check():
    """The loaded loop alone at tt, 27 C and 1.2 V, from the schematics; c_ramp must lie in the design's window."""
    own = (27.0, 1.2)
    config = tomllib.loads((ROOT / "signoff/klatick.toml").read_text())
    cells = [cell for cell in config["library"]["cells"] if cell != "power_control"]
    with tempfile.TemporaryDirectory(prefix="model_check_") as work:
        folder = Path(work)
        print("model check: ramp loop with the DAC at tt, 27 C and 1.2 V, schematic blocks", flush=True)

        # Corner lines and cells as sign-off gives them, the array as its schematic
        header = folder / "header.spice"
        header.write_text("\n".join([f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerCAP.lib cap_typ",
                                     f".lib {MODELS}/cornerRES.lib res_typ", f".option {config['spice']['options']}",
                                     ".temp 27", ".param vdd=1.2"]) + "\n")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {ROOT}/circuits/{cell}.sp\n" for cell in cells))
        settings = {"header": str(header), "netlist": str(netlist)}
        (folder / "loaded").mkdir()
        write_spiceinit(folder)
        write_spiceinit(folder / "loaded")
        try:
            point, i_base, i_lsb = loaded_loop(folder, settings, own)
            c_ramp = ramp_capacitance(point, i_base + LOADED_CODE * i_lsb)
        except (RunError, ValueError) as problem:
            sys.exit(f"model check: {problem}")

    print(f"model check: c_ramp {c_ramp * 1e15:.2f} fF, V_trip {point.trip:.4f} V, t_d {point.delay * 1e9:.2f} ns")
    if not RAMP_WINDOW[0] <= c_ramp <= RAMP_WINDOW[1]:
        sys.exit(f"model check: FAIL, c_ramp lies outside the design window of {RAMP_WINDOW[0] * 1e15:.0f} "
                 f"to {RAMP_WINDOW[1] * 1e15:.0f} fF")
    print("model check: PASS")


def main():
    if sys.argv[1:] == ["check"]:
        check()
        return
    try:
        settings = environment()
        folder = Path(settings["dir"])
        vdd, temp = float(settings["vdd"]), float(settings["temp"])
        own = (temp, vdd)
        if own not in grid():
            raise ModelDataError(f"the corner's {temp:g} C and {vdd:g} V are not on the model's grid")

        # Ramp loop with the DAC at the corner's own point, then the DAC at that loop's level
        loaded, i_base, i_lsb = loaded_loop(folder, settings, own)

        # Ramp loop with the mirror at every grid point, then at codes 0 and 63 at the own point
        # The corner's own point comes last, so the finger runs follow it.
        points = [point for point in grid() if point != own] + [own]
        (folder / "mirror").mkdir(exist_ok=True)
        control = loop_control(points, MIRROR_PULSES, MIRROR_FINGERS)
        run(folder / "mirror", "model_loop",
            block_deck(settings, "klatick model ramp loop with the mirror", "model_loop.sp", control), progress="model:")
        mirror = read_loops(folder, "mirror", points, MIRROR_PULSES)
        c_ramp, tables = loop_parameters(mirror, loaded, own, i_base + LOADED_CODE * i_lsb)
        codes = {32: mirror[own]}
        for number, code in enumerate((0, 63), start=len(points)):
            codes[code] = read_loops(folder, "mirror", [own], MIRROR_PULSES, number)[own]
        scales = code_scales(codes)

        # Wake-up timing from the power control and the loop's first edge
        # t_wake is an estimate, since the loop's enable rises 0.2 us before its clamp's release
        # and not as the power control orders them. No figure of this bench uses it.
        run(folder, "model_power", block_deck(settings, "klatick model power control", "model_power.sp",
                                              power_control()), progress="model:")
        t_reset, t_release = read_power(folder, vdd)
        t_wake = t_release + loaded.first_edge

        # Parameter file
        scalars = {"i_base": i_base, "i_lsb": i_lsb, "c_ramp": c_ramp, "t_wake": t_wake, "t_reset": t_reset,
                   "t_high": loaded.high_time}
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        parameters = folder / "model_parameters.txt"
        parameters.write_text(parameter_text(scalars, tables, scales, f"klatick model parameters, corner "
                                                                      f"{corner}, block runs in {folder}"))
        print(f"model: parameters written to {parameters}", file=sys.stderr)

        # Model, then the macro
        model = run_model(folder, parameters, temp, vdd)
        body = bench_lines(vdd) + macro_control()
        run(folder, "model_macro", deck(settings, "klatick model agreement", body, with_counter=False),
            progress="model:")
        wave = read_wrdata(str(folder / "model_macro.txt"))
        bits = [wave[f"trim{bit}"] for bit in range(6)]
        transistors = settled_frequencies(period_codes(wave.time, wave["osc"], bits, vdd))
        error, worst = agreement(model, transistors)
    except (RunError, ValueError, KeyError) as problem:
        sys.exit(f"model: {problem}")

    # Figures
    print(f"i_base_na = {i_base * 1e9:.5f}")
    print(f"i_lsb_na = {i_lsb * 1e9:.6f}")
    print(f"c_ramp_ff = {c_ramp * 1e15:.4f}")
    print(f"v_trip_v = {tables[own][0]:.5f}")
    print(f"t_d_ns = {tables[own][1] * 1e9:.3f}")
    print(f"v_trip_scale_code0 = {scales[0]:.5f}")
    print(f"v_trip_scale_code63 = {scales[63]:.5f}")
    print(f"t_high_ns = {loaded.high_time * 1e9:.3f}")
    print(f"t_reset_ns = {t_reset * 1e9:.2f}")
    print(f"t_wake_us = {t_wake * 1e6:.4f}")
    for code in CODES:
        print(f"f_model_code{code}_mhz = {model[code] * 1e-6:.6f}")
        print(f"f_transistors_code{code}_mhz = {transistors[code] * 1e-6:.6f}")
    print(f"worst_code = {worst}")
    print(f"error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
