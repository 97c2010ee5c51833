# Kit driver survey reader
import json
import math
import numbers
import pathlib


class SurveyError(Exception):
    pass


def slowest_transition(path, corner_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SurveyError(f"{path} is missing (run benches/kit_drivers.py first)")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SurveyError(f"{path} is not valid JSON: {error}") from error

    # walk down to the corner's slowest transition
    corners = report.get("corners") if isinstance(report, dict) else None
    if not isinstance(corners, dict):
        raise SurveyError(f"{path} has no corners")
    entry = corners.get(corner_name)
    if not isinstance(entry, dict):
        known = ", ".join(corners) or "none"
        raise SurveyError(f"{path} has no corner {corner_name!r} (known: {known})")
    slowest = entry.get("slowest")
    if not isinstance(slowest, dict) or "transition_s" not in slowest:
        raise SurveyError(f"{path}: corner {corner_name} has no slowest transition_s")

    # accept only a finite, positive number of seconds
    value = slowest["transition_s"]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SurveyError(f"{path}: slowest transition_s at {corner_name} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SurveyError(f"{path}: slowest transition_s at {corner_name} is {value!r}, not a positive time")
    return float(value)
