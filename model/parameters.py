import json
import math

import numpy as np

from model.loop import Loop, Stage

SCALARS = ("code_v", "ratio", "period_s", "start_s", "push_latency_s", "pull_latency_s",
           "pull_phase_s", "push_trip_v", "pull_trip_v", "push_on_s", "push_off_s",
           "pull_on_s", "pull_off_s", "capacitance_f")
POSITIVE = ("code_v", "ratio", "period_s", "push_on_s", "push_off_s", "pull_on_s",
            "pull_off_s", "capacitance_f", "push_latency_s", "pull_latency_s")
TABLES = ("vout_v", "hold_a", "push_a", "pull_a")


class ParameterError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def check_code(name, entry):
    """Raise ParameterError unless entry holds one code's parameters."""
    if not isinstance(entry, dict):
        raise ParameterError(f"code {name}: not a table")
    for key in SCALARS:
        if key not in entry:
            raise ParameterError(f"code {name}: {key} is missing")
        value = _number(entry[key], f"code {name}, {key}")
        if key in POSITIVE and value <= 0:
            raise ParameterError(f"code {name}, {key}: {value} must be above zero")
    stage = entry.get("stage")
    if not isinstance(stage, dict):
        raise ParameterError(f"code {name}: stage table is missing")
    lengths = set()
    for key in TABLES:
        column = stage.get(key)
        if not isinstance(column, list) or len(column) < 3:
            raise ParameterError(f"code {name}, stage {key}: fewer than three points")
        for index, value in enumerate(column):
            _number(value, f"code {name}, stage {key}[{index}]")
        lengths.add(len(column))
    if len(lengths) != 1:
        raise ParameterError(f"code {name}: stage columns differ in length")
    voltage = np.array(stage["vout_v"])
    if np.any(np.diff(voltage) <= 0):
        raise ParameterError(f"code {name}: stage vout_v must rise")
    if not voltage[0] <= entry["code_v"] <= voltage[-1]:
        raise ParameterError(f"code {name}: the stage table does not span the code")
    if entry["pull_trip_v"] <= entry["push_trip_v"]:
        raise ParameterError(f"code {name}: pull_trip_v must lie above push_trip_v")


def read(path):
    """Corner figures and per-code parameters from a parameter file."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(document, dict):
        raise ParameterError(f"{path}: not a table")
    for key in ("corner", "vdd_v", "codes"):
        if key not in document:
            raise ParameterError(f"{path}: {key} is missing")
    _number(document["vdd_v"], f"{path}, vdd_v")
    codes = document["codes"]
    if not isinstance(codes, dict) or not codes:
        raise ParameterError(f"{path}: no codes")
    for name, entry in codes.items():
        check_code(name, entry)
    return document


def write(path, document):
    for name, entry in document["codes"].items():
        check_code(name, entry)
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)
        handle.write("\n")


def loop(entry):
    """The sampled loop of one code."""
    stage = entry["stage"]
    return Loop(period=entry["period_s"],
                push_latency=entry["push_latency_s"],
                pull_latency=entry["pull_latency_s"],
                pull_phase=entry["pull_phase_s"],
                push_trip=entry["push_trip_v"],
                pull_trip=entry["pull_trip_v"],
                push_on=entry["push_on_s"],
                push_off=entry["push_off_s"],
                pull_on=entry["pull_on_s"],
                pull_off=entry["pull_off_s"],
                capacitance=entry["capacitance_f"],
                stage=Stage(np.array(stage["vout_v"]), np.array(stage["hold_a"]),
                            np.array(stage["push_a"]), np.array(stage["pull_a"])))
