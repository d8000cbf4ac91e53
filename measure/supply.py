"""Supply sensitivity of the comparator loop"""

import math
from typing import Dict, Iterable, List, Tuple


class SupplyDataError(Exception):
    pass


def supply_change(values: Dict[float, float], reference: float = 1.2) -> float:
    """Change of a figure from the lowest to the highest supply, over its value at the reference supply."""
    if reference not in values:
        raise SupplyDataError(f"no value at the reference supply of {reference:g} V")
    if len(values) < 2:
        raise SupplyDataError("a supply change needs at least two supplies")
    if any(not math.isfinite(value) for value in values.values()):
        raise SupplyDataError("a figure is not a finite number")
    if values[reference] == 0:
        raise SupplyDataError("the figure is zero at the reference supply")
    low, high = min(values), max(values)
    return (values[high] - values[low]) / values[reference]


def supply_spread(values: Dict[float, float], reference: float = 1.2) -> float:
    """Largest minus smallest value over the value at the reference supply, as the supply row reads it."""
    supply_change(values, reference)
    return (max(values.values()) - min(values.values())) / values[reference]


def sensitivity_rows(runs: Dict[Tuple[str, float], Dict[str, float]], groups: Iterable[str],
                     figures: Iterable[str], reference: float = 1.2) -> List[Tuple[str, str, float]]:
    """The change of every figure over the supply range, for each group of blocks on the swept supply.

    runs maps (group, supply) to the printed figures of that run. Every group needs the same
    supplies, the reference among them, and every figure at each of them.
    """
    rows = []
    for group in groups:
        supplies = sorted(supply for name, supply in runs if name == group)
        if not supplies:
            raise SupplyDataError(f"no runs for {group}")
        for figure in figures:
            values = {}
            for supply in supplies:
                if figure not in runs[(group, supply)]:
                    raise SupplyDataError(f"{figure} missing for {group} at {supply:g} V")
                values[supply] = runs[(group, supply)][figure]
            rows.append((group, figure, supply_change(values, reference)))
    return rows
