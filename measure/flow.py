"""Violations and worst slacks of the routed correlator from the stock flow's metrics."""
import json
import math

from .biquad import MeasureError

ROUTE = {"detailedroute__route__drc_errors": "routing DRC errors", "detailedroute__antenna__violating__nets": "antenna nets"}
FINISH = {"finish__timing__drv__max_slew": "max slew", "finish__timing__drv__max_cap": "max capacitance",
          "finish__timing__drv__max_fanout": "max fanout"}
SLACKS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}


def _read(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path.name} cannot be read: {error}") from None


def _number(metrics, key, name):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} has no {key}")
    return value


def figures(logs):
    """Violation count (routing DRC, antenna nets, slew, capacitance and fanout) and setup and hold slack in ns."""
    route, finish = _read(logs / "5_2_route.json"), _read(logs / "6_report.json")
    counts = {name: _number(route, key, "5_2_route.json") for key, name in ROUTE.items()}
    counts |= {name: _number(finish, key, "6_report.json") for key, name in FINISH.items()}
    if any(count < 0 or count != int(count) for count in counts.values()):
        raise MeasureError(f"a violation count is not a whole number: {counts}")
    slacks = {name: _number(finish, key, "6_report.json") for name, key in SLACKS.items()}
    return int(sum(counts.values())), counts, slacks
