import csv
import math
import numbers
from pathlib import Path


class ValuesError(ValueError):
    pass


def _positive(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def recharge_time(capacitance, v_start, v_end, i_saturation, r_on):
    """Seconds for an NMOS switch to discharge a capacitor from v_start to v_end.

    The switch sinks i_saturation until the drain falls to the knee
    i_saturation * r_on, and then acts as the resistor r_on.
    """
    capacitance = _positive("capacitance", capacitance)
    v_start = _positive("v_start", v_start)
    v_end = _positive("v_end", v_end)
    i_saturation = _positive("i_saturation", i_saturation)
    r_on = _positive("r_on", r_on)
    if v_end >= v_start:
        raise ValueError(f"v_end {v_end} V is not below v_start {v_start} V, so there is nothing to discharge")
    # A knee above v_start gives a purely resistive discharge, and one below v_end a purely saturated one.
    knee = min(max(i_saturation * r_on, v_end), v_start)
    return capacitance * (v_start - knee) / i_saturation + r_on * capacitance * math.log(knee / v_end)


def read_value(path, row, where):
    """The value of one row at one place ("tt vex=2.0", "tt") in a values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise ValuesError(f"{path}: no column {', '.join(sorted(missing))} in the header")
        entries = [entry for entry in reader if entry["row"] == row]
    if not entries:
        raise ValuesError(f"{path}: no row {row!r}")
    found = [entry for entry in entries if (entry["where"] or "").strip() == where]
    if not found:
        places = ", ".join(repr(entry["where"]) for entry in entries)
        raise ValuesError(f"{path}: row {row!r} has no value at {where!r}, only at {places}")
    if len(found) > 1:
        raise ValuesError(f"{path}: row {row!r} is given {len(found)} times at {where!r}")
    text = found[0]["value"]
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValuesError(f"{path}: row {row!r} at {where!r} has the value {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise ValuesError(f"{path}: row {row!r} at {where!r} has the value {text!r}, which is not finite")
    return value
