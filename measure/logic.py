"""Logic bench figures"""

import re


class LogicOutputError(ValueError):
    """A testbench's output lacks a figure, repeats one or garbles it."""


def read_counts(text, names, source="testbench"):
    """Return each named count, which the output must print exactly once as 'name = N'.

    A testbench prints its counts last, so a missing count also shows a run that stopped early.
    """
    counts = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}[ \t]*=(.*)$", text, re.MULTILINE)
        if not lines:
            raise LogicOutputError(f"{source}: no '{name} = N' line, so the run did not finish")
        if len(lines) > 1:
            raise LogicOutputError(f"{source}: '{name}' is printed {len(lines)} times")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise LogicOutputError(f"{source}: '{name} = {value}' is not a count")
        counts[name] = int(value)
    return counts


def add_counts(runs, names):
    """Sum each named count over several runs, every run holding every name."""
    totals = {name: 0 for name in names}
    for run in runs:
        for name in names:
            if name not in run:
                raise LogicOutputError(f"a run gave no '{name}'")
            totals[name] += run[name]
    return totals
