"""Model parameters and agreement"""

import bisect
import math
import re
import subprocess
from pathlib import Path
from typing import Dict, Iterable, NamedTuple, Sequence, Tuple

from measure.waveform import crossings

TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.08, 1.2, 1.32)
CODES = (0, 32, 63)
SCALARS = ("i_base", "i_lsb", "c_ramp", "t_wake", "t_reset", "t_high")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SOURCES = [Path(__file__).resolve().parent.parent / "model" / name
           for name in ("klatick_model.sv", "klatick_model_sweep.sv")]


class ModelDataError(ValueError):
    pass


class LoopPoint(NamedTuple):
    period: float
    charge: float
    trip: float
    delay: float
    high_time: float
    current: float
    dac_level: float
    first_edge: float


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelDataError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _mean(time, values, start, stop):
    """Time average of a sampled signal between two instants, by the trapezoid rule."""
    total = 0.0
    for index in range(len(time) - 1):
        low, high = max(time[index], start), min(time[index + 1], stop)
        if high <= low:
            continue
        span = time[index + 1] - time[index]
        at_low = values[index] + (values[index + 1] - values[index]) * (low - time[index]) / span
        at_high = values[index] + (values[index + 1] - values[index]) * (high - time[index]) / span
        total += 0.5 * (at_low + at_high) * (high - low)
    return total / (stop - start)


def _value_at(time, values, when):
    index = bisect.bisect_right(time, when)
    if not 0 < index < len(time):
        raise ModelDataError(f"{when:g} s lies outside the record")
    span = time[index] - time[index - 1]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - time[index - 1]) / span


def loop_point(time: Sequence[float], ramp: Sequence[float], cmp: Sequence[float], discharge: Sequence[float],
               osc: Sequence[float], current: Sequence[float], dac_out: Sequence[float], vdd: float, release: float,
               decisions_needed: int = 3) -> LoopPoint:
    """Figures of the last whole period of the ramp loop, between two CMP decisions.

    The ramp runs from the discharge switch's release to the next decision, and its charge
    is the DAC current, averaged over the whole period, times that time. The array's own
    drain capacitance takes charge while X is high and gives it back at the restart, so only
    the period's average is the DAC's steady current. The delay runs from a decision to the
    release, and the trip is the ramp's level at the decision. The first edge is the first
    OSC rise after the clamp's release.
    """
    for name, values in (("ramp", ramp), ("cmp", cmp), ("discharge", discharge), ("osc", osc),
                         ("current", current), ("dac_out", dac_out)):
        if len(values) != len(time):
            raise ModelDataError(f"{name} has {len(values)} points, time has {len(time)}")
    decisions = crossings(time, cmp, 0.5 * vdd, "rising")
    if len(decisions) < decisions_needed:
        raise ModelDataError(f"{len(decisions)} CMP decisions, {decisions_needed} are needed")
    first, last = decisions[-2], decisions[-1]

    # Ramp from the release to the next decision
    releases = [when for when in crossings(time, discharge, 0.5 * vdd, "falling") if first < when < last]
    if not releases:
        raise ModelDataError("the discharge switch is not released between the last two decisions")
    start = releases[0]
    dac_current = _mean(time, current, first, last)
    if dac_current <= 0.0:
        raise ModelDataError(f"the DAC current reads {dac_current:g} A, it must flow into DAC_OUT")
    trip = _value_at(time, ramp, last)
    if trip <= 0.0:
        raise ModelDataError(f"the ramp reads {trip:g} V at the decision")

    # OSC pulse of the first decision, and the first OSC edge of the run
    rises = crossings(time, osc, 0.5 * vdd, "rising")
    falls = crossings(time, osc, 0.5 * vdd, "falling")
    pulse = [when for when in rises if first <= when < last]
    if not pulse:
        raise ModelDataError("no OSC pulse follows the decision")
    ends = [when for when in falls if when > pulse[0]]
    if not ends:
        raise ModelDataError("the OSC pulse does not end")
    early = [when for when in rises if when > release]
    return LoopPoint(period=last - first, charge=dac_current * (last - start), trip=trip, delay=start - first,
                     high_time=ends[0] - pulse[0], current=dac_current, dac_level=_mean(time, dac_out, first, last),
                     first_edge=early[0] - release)


def dac_parameters(currents: Dict[int, float]) -> Tuple[float, float]:
    """(i_base, i_lsb) from the DAC currents at codes 0 and 63."""
    for code in (0, 63):
        if code not in currents:
            raise ModelDataError(f"no DAC current at code {code}")
        _finite(f"the DAC current at code {code}", currents[code])
    base, top = currents[0], currents[63]
    if base <= 0.0:
        raise ModelDataError(f"the DAC current at code 0 reads {base:g} A, it must be positive")
    if top <= base:
        raise ModelDataError(f"the DAC current falls from code 0 ({base:g} A) to code 63 ({top:g} A)")
    return base, (top - base) / 63


def printed(text: str, names: Iterable[str]) -> Dict[str, float]:
    """Values printed as 'name = value', the last of each; every name must be there."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
        if not matches:
            raise ModelDataError(f"{name} was not printed")
        found[name] = _finite(name, float(matches[-1]))
    return found


def parameter_text(scalars: Dict[str, float], tables: Dict[Tuple[float, float], Tuple[float, float]],
                   scales: Dict[int, float], title: str) -> str:
    """The model's parameter file: scalars, V_trip and t_d at every grid point, and the trip's code scales."""
    lines = [f"# {title}"]
    for name in SCALARS:
        if name not in scalars:
            raise ModelDataError(f"no value for {name}")
        lines.append(f"{name} {_finite(name, scalars[name]):.9e}")
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            if (temp, vdd) not in tables:
                raise ModelDataError(f"no V_trip and t_d at {temp:g} C and {vdd:g} V")
            v_trip, delay = tables[(temp, vdd)]
            lines.append(f"v_trip {temp:g} {vdd:g} {_finite('v_trip', v_trip):.9e}")
            lines.append(f"t_d {temp:g} {vdd:g} {_finite('t_d', delay):.9e}")
    for code in (0, 63):
        if code not in scales:
            raise ModelDataError(f"no trip scale at code {code}")
        lines.append(f"v_trip_code {code} {_finite('the trip scale', scales[code]):.9e}")
    return "\n".join(lines) + "\n"


def ramp_capacitance(loaded: LoopPoint, current: float) -> float:
    """The DAC current times the loop's ramp time, over its trip."""
    if _finite("DAC current", current) <= 0.0 or loaded.trip <= 0.0 or loaded.period <= loaded.delay:
        raise ModelDataError(f"no ramp capacitance from {current:g} A, a {loaded.trip:g} V trip and a "
                             f"{(loaded.period - loaded.delay) * 1e9:g} ns ramp")
    return current * (loaded.period - loaded.delay) / loaded.trip


def loop_parameters(standin: Dict[Tuple[float, float], LoopPoint], loaded: LoopPoint, own: Tuple[float, float],
                    current: float):
    """(c_ramp, tables) from the loop with the DAC at the corner's own point and the mirror loop at every point.

    c_ramp is the DAC current that the model takes at the loaded loop's code, times the loaded
    loop's ramp time, over its trip. The array's transient currents and their pull on GATE are
    folded into it, so the model repeats the loaded loop at that code. The mirror loop carries
    the tables' variation with temperature and supply: V_trip scales with its ramp charge and
    t_d moves with its delay, both taken against its own point.
    """
    if own not in standin:
        raise ModelDataError(f"no loop run at the corner's own {own[0]:g} C and {own[1]:g} V")
    for name, value in (("DAC current", current), ("trip", loaded.trip), ("ramp time", loaded.period - loaded.delay),
                        ("charge at the own point", standin[own].charge)):
        if _finite(name, value) <= 0.0:
            raise ModelDataError(f"the loop's {name} reads {value:g}")
    capacitance = ramp_capacitance(loaded, current)
    tables = {key: (loaded.trip * point.charge / standin[own].charge, loaded.delay + point.delay - standin[own].delay)
              for key, point in standin.items()}
    return capacitance, tables


def code_scales(points: Dict[int, LoopPoint]) -> Dict[int, float]:
    """V_trip's scale at codes 0 and 63 against code 32, from mirror loops at the three codes' currents.

    Each scale is the ramp charge at that code over the charge at code 32, with every ramp
    time taken against the code-32 delay, so the mirror's own change of delay with its
    current goes into the scale as well.
    """
    for code in (0, 32, 63):
        if code not in points:
            raise ModelDataError(f"no mirror loop at code {code}")
    delay = points[32].delay

    def charge(point):
        value = point.current * (point.period - delay)
        if not value > 0.0:
            raise ModelDataError(f"the mirror loop's ramp charge reads {value:g} C")
        return value

    return {code: charge(points[code]) / charge(points[32]) for code in (0, 63)}


def model_frequencies(text: str, codes: Iterable[int] = CODES) -> Dict[int, float]:
    """Frequencies that the model sweep printed as 'code N frequency_hz F'; every code must be there."""
    found = {}
    for code, value in re.findall(rf"^code\s+(\d+)\s+frequency_hz\s+({NUMBER})\s*$", text, re.M):
        found[int(code)] = _finite(f"the model frequency at code {code}", float(value))
    missing = [code for code in codes if code not in found]
    if missing:
        raise ModelDataError(f"the model printed no frequency at codes {missing}")
    return {code: found[code] for code in codes}


def compile_model(program):
    """Compile the model with its sweep testbench into program, and return program."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelDataError(f"iverilog failed: {compiled.stderr.strip()}")
    return program


def sweep(program, parameters, temp, vdd, codes: Iterable[int] = CODES, log=None) -> Dict[int, float]:
    """The model's frequency at each code, from one Icarus run of its sweep testbench."""
    codes = list(codes)
    mask = sum(1 << code for code in codes)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameters}", f"+temp={temp:g}",
                             f"+vdd={vdd:g}", f"+codes={mask:x}"], capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelDataError(f"the model failed with {parameters}: {(result.stdout + result.stderr).strip()}")
    return model_frequencies(result.stdout, codes)


def agreement(model: Dict[int, float], transistors: Dict[int, float], codes: Iterable[int] = CODES):
    """(worst |f_model - f_transistors| / f_transistors in %, its code)."""
    worst, where = -1.0, None
    for code in codes:
        if code not in model or code not in transistors:
            raise ModelDataError(f"no model or transistor frequency at code {code}")
        measured = _finite(f"the transistor frequency at code {code}", transistors[code])
        if measured <= 0.0:
            raise ModelDataError(f"the transistor frequency at code {code} reads {measured:g} Hz")
        error = 100.0 * abs(_finite(f"the model frequency at code {code}", model[code]) - measured) / measured
        if error > worst:
            worst, where = error, code
    if where is None:
        raise ModelDataError("no code to compare")
    return worst, where
