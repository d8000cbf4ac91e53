#!/usr/bin/env python3
"""Drift bench: trim at one condition, then sweep temperature or supply"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.macro import RunError, deck, environment, run  # noqa: E402
from measure.trim import best_bracketed, period_codes, settled_frequencies  # noqa: E402
from measure.waveform import read_wrdata, rising_edges  # noqa: E402

# Periods after wake-up before the measured one, at each swept condition
SETTLE = 2

# Run on to the next OSC rising edge, through its fall
NEXT_RISE = ["delete all", "stop when v(osc) < 0.3", "resume", "delete all", "stop when v(osc) > 0.9", "resume"]
WAVES = "v(osc) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)"


def bench_lines(vdd):
    """Supplies, sink, enable, trim inputs at code 32, the macro without its counter, and its loads."""
    lines = [f"VDD VDD 0 {vdd:g}", f"VDDB VDDB 0 {vdd:g}",
             "VSENSE IBIAS SINK_IN 0", "XSINK SINK_IN VDDB 0 bias_sink", ".nodeset v(IBIAS)=0.69",
             "VENRAW EN_RAW 0 pwl(0 0 0.3u 0 0.301u 1)", "BEN EN_IN 0 V = v(EN_RAW) * v(VDDB)",
             "XBEN EN EN_IN VDDB 0 sg13g2_buf_1"]
    for bit in range(6):
        level = vdd if bit == 5 else 0.0
        lines += [f"VT{bit} TRIM{bit}_IN 0 {level:g}", f"XBT{bit} TRIM{bit} TRIM{bit}_IN VDDB 0 sg13g2_buf_1"]
    lines += ["XDUT VDD 0 IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY VDDL RESET_B OSC_L READY_L CLKOUT_L klatick_core",
              "XTIE1 READY_L VDDL 0 sg13g2_tielo", "XTIE2 CLKOUT_L VDDL 0 sg13g2_tielo",
              "XLOSC LOSC OSC VDDB 0 sg13g2_buf_1", "XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1",
              "XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1",
              "COSC OSC 0 20f", "CCLK CLKOUT 0 20f", "CRDY CLK_READY 0 20f"]
    return lines


def code_lines(code_expression, supply_expression):
    """Control lines that put a code on the trim inputs, both given as nutmeg expressions."""
    lines = [f"let code = {code_expression}", f"let supply = {supply_expression}"]
    for bit in range(6):
        lines += [f"let level = supply * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))",
                  f"alter VT{bit} dc = $&level"]
    return lines


def control(reference, conditions):
    """The search at the reference condition, then one run at each other condition.

    The search starts at code 32, estimates the code from the DAC's 95 nA plus 1 nA a
    step, and walks one code at a time until two adjacent codes lie either side of
    1.00 MHz. Each code keeps two periods and the second is measured.
    """
    vdd, temp = reference
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "let freq = vector(64) * 0", "let target = 1e6", "let code = 32", "let best = 32",
             "let finished = 0", "let rises = 0", "let due = 4", "let previous = 0",
             f"option temp={temp:g}",
             f'echo "drift: trim search at {vdd:g} V, {temp:g} C"',
             "stop when v(osc) > 0.9", "tran 1n 60u 0 20n",
             "while finished eq 0",
             "  let now = time[length(time) - 1]",
             "  if now - previous lt 1e-9",
             '    echo "drift: the transient stopped at $&now s without reaching the next edge"',
             "    break",
             "  end",
             "  let rises = rises + 1",
             "  if rises eq due",
             "    let freq[code] = 1 / (now - previous)",
             "    let measured = freq[code] * 1e-6",
             '    echo "drift: code $&code measured at $&measured MHz"',
             "    let next = code",
             "    if rises eq 4",
             "      let next = floor((95 + code) * target / freq[code] - 95 + 0.5)",
             "      let next = next gt 63 ? 63 : next",
             "      let next = next lt 0 ? 0 : next",
             "    end",
             "    let walking = 1",
             "    while walking eq 1",
             "      if freq[next] eq 0",
             "        let walking = 0",
             "      else",
             "        let neighbour = freq[next] lt target ? next + 1 : next - 1",
             "        if neighbour lt 0 or neighbour gt 63",
             "          let best = next",
             "          let finished = 1",
             "          let walking = 0",
             "        else",
             "          if freq[neighbour] eq 0",
             "            let next = neighbour",
             "            let walking = 0",
             "          else",
             "            if (freq[neighbour] - target) * (freq[next] - target) le 0",
             "              let best = abs(freq[neighbour] - target) lt abs(freq[next] - target) ? neighbour : next",
             "              let finished = 1",
             "              let walking = 0",
             "            else",
             "              let next = neighbour",
             "            end",
             "          end",
             "        end",
             "      end",
             "    end",
             "    if finished eq 0",
             *["      " + line for line in code_lines("next", "v(vdd)[length(time) - 1]")],
             "      let due = rises + 2",
             "    end",
             "  end",
             "  let previous = now",
             "  if finished eq 0",
             *["    " + line for line in NEXT_RISE],
             "  end",
             "end",
             f"wrdata drift_reference.txt {WAVES}"]

    # Rerun the best code from wake-up at each other condition
    for number, (vdd, temp) in enumerate(conditions, start=1):
        lines += [f'echo "drift: best code at {vdd:g} V, {temp:g} C"',
                  f"alter VDD dc = {vdd:g}", f"alter VDDB dc = {vdd:g}",
                  *code_lines("best", f"{vdd:g}"),
                  f"option temp={temp:g}",
                  "delete all", "let rises = 0",
                  "stop when v(osc) > 0.9", "tran 1n 20u 0 20n",
                  f"while rises lt {SETTLE + 1}",
                  "  let rises = rises + 1",
                  *["  " + line for line in NEXT_RISE],
                  "end",
                  f"wrdata drift_{number}.txt {WAVES}"]
    return lines + [".endc"]


def condition_frequency(path, vdd, code):
    """Frequency of the measured period after wake-up, checked to run at the given code."""
    wave = read_wrdata(str(path))
    edges = rising_edges(wave.time, wave["osc"], vdd)
    if len(edges) < SETTLE + 2:
        raise ValueError(f"{path.name}: {len(edges)} OSC rising edges, {SETTLE + 2} are needed")
    periods = period_codes(wave.time, wave["osc"], [wave[f"trim{bit}"] for bit in range(6)], vdd)
    if periods[SETTLE][0] != code:
        raise ValueError(f"{path.name}: the measured period ran at code {periods[SETTLE][0]}, not {code}")
    return 1.0 / periods[SETTLE][2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["temperature", "supply"])
    sweep = parser.parse_args().sweep
    try:
        settings = environment()
        if sweep == "temperature":
            reference, conditions = (1.2, 27.0), [(1.2, 0.0), (1.2, 70.0)]
        else:
            temp = float(settings["temp"])
            reference, conditions = (1.2, temp), [(1.08, temp), (1.32, temp)]

        # Trim and sweep in one ngspice process, so every run sees the same netlist
        folder = Path(settings["dir"])
        body = bench_lines(reference[0]) + control(reference, conditions)
        run(folder, f"drift_{sweep}", deck(settings, f"klatick {sweep} drift", body, with_counter=False), progress="drift:")

        # Best code at the reference, then the same code at each condition
        print("drift: reading the runs", file=sys.stderr)
        wave = read_wrdata(str(folder / "drift_reference.txt"))
        bits = [wave[f"trim{bit}"] for bit in range(6)]
        frequencies = settled_frequencies(period_codes(wave.time, wave["osc"], bits, reference[0]))
        code, _ = best_bracketed(frequencies)
        found = {reference: frequencies[code]}
        for number, condition in enumerate(conditions, start=1):
            found[condition] = condition_frequency(folder / f"drift_{number}.txt", condition[0], code)
    except (RunError, ValueError, KeyError) as problem:
        sys.exit(f"drift: {problem}")

    f_reference = found[reference]
    for (vdd, temp), f in sorted(found.items()):
        print(f"f_{str(vdd).replace('.', 'v')}_{temp:.0f}c_mhz = {f * 1e-6:.6f}")
    if sweep == "temperature":
        drift = max(abs(f / f_reference - 1.0) for f in found.values())
    else:
        drift = (max(found.values()) - min(found.values())) / f_reference
    print(f"code = {code}")
    print(f"drift_pct = {100 * drift:.5f}")


if __name__ == "__main__":
    main()
