"""Whole-macro decks for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# A failed run of ngspice says one of these
FAILURES = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^ERROR|Fatal|unknown subckt|Unable to open", re.M)


# Solvers and step limits tried in turn. A run can stall at a latch flip or a bench
# event with one matrix solver and pass with the other, and a shorter step limit moves
# the time steps off the point where it stalled. Steps of 20 ns at most give the same
# periods as 1 ns ones within 0.05% (top bench at tt, first 15 us) in half the time.
ATTEMPTS = [("klu", "20n"), ("sparse", "20n"), ("klu", "10n"), ("sparse", "10n"), ("klu", "5n"), ("sparse", "5n")]


# When the operating point falls back to a transient, run it for 200 us, since the default
# 10 us left the bias line GATE (25 nA into about 20 pF) 110 mV off at ss and 70 C, and the
# oscillator did not start within the run (temperature bench, ss_cold). The macro benches
# start with EN low, so nothing switches in that transient.
FALLBACK_OP = "optran 1 1 1 100n 200u 0"


class RunError(Exception):
    pass


def environment():
    """The corner's settings that sign-off passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this bench through signoff")
    return {name[8:].lower(): os.environ[name] for name in names}


def top_cells(with_counter):
    """klatick_core and, with the counter, klatick and ready_logic, without their includes.

    The blocks themselves come from the sign-off netlist, so only the levels above are copied.
    """
    text = (ROOT / "circuits/klatick.sp").read_text()
    if with_counter:
        text += "\n" + (ROOT / "circuits/ready_logic.sp").read_text().replace("$ROOT", str(ROOT))
    lines = [line for line in text.split("\n") if not line.lower().startswith(".include")]
    return "\n".join(lines[1:])


def pwl(points, vdd):
    """A PWL source text from (time, level) pairs, with 1 ns edges."""
    parts = ["0", f"{vdd * points[0][1]:g}"]
    previous = points[0][1]
    for when, level in points[1:]:
        parts += [f"{when:.6g}", f"{vdd * previous:g}", f"{when + 1e-9:.6g}", f"{vdd * level:g}"]
        previous = level
    return "pwl(" + " ".join(parts) + ")"


def period_guess(process, code):
    """A generous period for a code at a process corner, to size a run; measured periods replace it."""
    slowest = {"ss": 2.0e-6, "tt": 1.5e-6, "ff": 1.2e-6}.get(process, 2.0e-6)
    return slowest * 95.0 / (95.0 + code)


def sequenced_trim(codes, vdd):
    """Bench logic that steps TRIM through codes, one code at each OSC rising edge.

    A one-hot token moves along a chain of flops clocked by OSC; codes[p] is applied
    from edge p to edge p + 1, so the code changes inside the OSC pulse, while RAMP is
    held at 0 V, and every period after edge 1 runs at a single code.
    """
    lines = ["AOSC [OSC] [osc_d] sequence_adc", f".model sequence_adc adc_bridge in_low={0.5 * vdd:g} in_high={0.5 * vdd:g}",
             "ALOW low_d sequence_low", ".model sequence_low d_pulldown",
             ".model sequence_first d_dff ic=1", ".model sequence_flop d_dff ic=0",
             ".model sequence_or d_or rise_delay=0.1n fall_delay=0.1n",
             ".model sequence_buffer d_buffer rise_delay=0.1n fall_delay=0.1n",
             f".model sequence_dac dac_bridge out_low=0 out_high={vdd:g} t_rise=0.5n t_fall=0.5n"]
    for position in range(len(codes)):
        data = "low_d" if position == 0 else f"token{position - 1}"
        model = "sequence_first" if position == 0 else "sequence_flop"
        lines.append(f"AT{position} {data} osc_d null null token{position} token{position}_b {model}")
    for bit in range(6):
        tokens = [f"token{position}" for position, code in enumerate(codes) if (code >> bit) & 1]
        if not tokens:
            lines.append(f"AB{bit} low_d bit{bit}_d sequence_buffer")
        elif len(tokens) == 1:
            lines.append(f"AB{bit} {tokens[0]} bit{bit}_d sequence_buffer")
        else:
            lines.append(f"AB{bit} [{' '.join(tokens)}] bit{bit}_d sequence_or")
        lines.append(f"AD{bit} [bit{bit}_d] [TRIM{bit}_IN] sequence_dac")
        lines.append(f"XBT{bit} TRIM{bit} TRIM{bit}_IN VDDB 0 sg13g2_buf_1")
    return lines


def deck(settings, title, body, with_counter=True):
    """A whole deck: models and corner, sign-off's cells, the kit cells, the top levels and the bench."""
    text = [title,
            f".include {settings['header']}",
            f".include {settings['netlist']}",
            f".include {KIT_CELLS}",
            top_cells(with_counter),
            *body]
    return "\n".join(text) + "\n.end\n"


def macro_bench(vdd, en_points, trim_lines, with_counter=True):
    """Supplies, bias, enable, the trim drivers given, the macro and its output loads.

    Without the counter, READY_L and CLKOUT_L are tied low by kit cells, so only OSC runs.
    """
    lines = [f"VDD VDD 0 {vdd:g}", f"VDDB VDDB 0 {vdd:g}",
             "IBIAS IBIAS 0 25n", "RBIAS IBIAS 0 1G", "CBIAS IBIAS 0 0.5p",
             f"VEN EN_IN 0 {pwl(en_points, vdd)}", "XBEN EN EN_IN VDDB 0 sg13g2_buf_1",
             *trim_lines]
    if with_counter:
        lines.append("XDUT VDD 0 IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY klatick")
    else:
        lines += ["XDUT VDD 0 IBIAS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OSC CLKOUT CLK_READY VDDL RESET_B OSC_L READY_L CLKOUT_L klatick_core",
                  "XTIE1 READY_L VDDL 0 sg13g2_tielo", "XTIE2 CLKOUT_L VDDL 0 sg13g2_tielo"]
    lines += ["XLOSC LOSC OSC VDDB 0 sg13g2_buf_1", "XLCLK LCLK CLKOUT VDDB 0 sg13g2_buf_1",
              "XLRDY LRDY CLK_READY VDDB 0 sg13g2_buf_1",
              "COSC OSC 0 20f", "CCLK CLKOUT 0 20f", "CRDY CLK_READY 0 20f"]
    return lines


def run(folder, name, text):
    """Run one deck in the folder and return its log; a failed run raises RunError."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"{name}: running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    # Describe a failure in words of its own, since sign-off reads this output for ngspice's error lines
    bad = FAILURES.search(log)
    if done.returncode != 0 or bad:
        reason = "the solver stalled" if bad and "Timestep" in bad.group(0) else "ngspice reported a failure"
        raise RunError(f"{name}: {reason} (exit {done.returncode}); see {path.with_suffix('.log')}")
    return log


def run_with_retries(folder, name, text):
    """Run a deck whose control block says 'tran 1n' with each solver and step limit in turn until one finishes."""
    if not re.search(r"(?m)^tran 1n \S+$", text) or not re.search(r"(?m)^\.control", text):
        raise RunError(f"{name}: no '.control' block with a 'tran 1n STOP' line to set the step limit in")
    for attempt, (solver, step) in enumerate(ATTEMPTS, start=1):
        changed = re.sub(r"(?m)^tran 1n (\S+)$", f"tran 1n \\1 0 {step}", text)
        changed = re.sub(r"(?m)^\.control", f".option {solver}\n.control\n{FALLBACK_OP}", changed, count=1)
        try:
            run(folder, f"{name}_{attempt}" if attempt > 1 else name, changed)
            return attempt
        except RunError as failure:
            print(f"{name}: attempt {attempt} ({solver}, steps up to {step}) failed: {failure}", file=sys.stderr)
    raise RunError(f"{name}: every solver and step limit failed")
