import os
import re
import subprocess
import sys
import threading

from model import decks, extract, figures, parameters
from model.raw import read_raw

CODES = (6, 9)
WORKERS = 2
TRANSISTOR_CORNER = "tt"

# a line in an ngspice log that voids the run
TROUBLE = re.compile(r"(^|\s)error[:\s]|timestep too small|aborted|\bfailed\b|cannot|could not|"
                     r"not found|unknown", re.IGNORECASE)


class BenchError(Exception):
    pass


class Simulator:
    """Writes decks into the run folder and runs ngspice on them, at most WORKERS at once."""

    def __init__(self, folder, root):
        self.folder = folder
        self.environment = dict(os.environ, ROOT=root)
        self.slots = threading.Semaphore(WORKERS)

    def run(self, name, text):
        deck = os.path.join(self.folder, name + ".sp")
        log = os.path.join(self.folder, name + ".log")
        with open(deck, "w") as handle:
            handle.write(text)
        with self.slots, open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, env=self.environment,
                                    stdout=output, stderr=subprocess.STDOUT).returncode
        with open(log) as handle:
            content = handle.read()
        if status != 0:
            raise BenchError(f"{name}: ngspice ended with status {status}, see {log}")
        trouble = [line.strip() for line in content.splitlines() if TROUBLE.search(line)]
        if trouble:
            raise BenchError(f"{name}: {trouble[0]} (see {log})")
        return content

    def raw(self, name):
        path = os.path.join(self.folder, name)
        if not os.path.exists(path):
            raise BenchError(f"{name} was not written")
        return read_raw(path)


class Job(threading.Thread):
    def __init__(self, work, *arguments):
        super().__init__()
        self.work = work
        self.arguments = arguments
        self.result = None
        self.failure = None

    def run(self):
        try:
            self.result = self.work(*self.arguments)
        except Exception as error:
            self.failure = error

    def value(self):
        self.join()
        if self.failure is not None:
            raise self.failure
        return self.result


def logged_figures(simulator, name, text, keys):
    """Run a deck and return the figures of its log, every one of keys among them."""
    found = extract.figures(simulator.run(name, text))
    for key in keys:
        if key not in found:
            raise BenchError(f"{name}: no {key} in the log")
    return found


def stage_parameters(simulator, header, netlist, code, vdd):
    found = logged_figures(simulator, f"stage{code}", decks.stage(header, netlist, code, vdd),
                           ("ratio", "capacitance"))

    sweeps = {}
    for state in ("hold", "push", "pull"):
        vectors = simulator.raw(f"stage{code}_{state}.raw")
        sweeps["vout_v"] = vectors["v(v-sweep)"]
        sweeps[state + "_a"] = vectors["i(vout)"]
    if not sweeps["vout_v"][0] <= code / 10 <= sweeps["vout_v"][-1]:
        raise BenchError(f"stage{code}: the sweep misses the code")

    half = vdd / 2
    edges = extract.edge_delays(simulator.raw(f"stage{code}_edges.raw"), half, (
        ("push_on", "v(q1)", True, decks.PUSH_ON_AT - 5e-9, decks.PUSH_OFF_AT - 1e-9),
        ("push_off", "v(q1)", False, decks.PUSH_OFF_AT - 1e-9, decks.PULL_ON_AT - 1e-9),
        ("pull_on", "v(q2)", False, decks.PULL_ON_AT - 5e-9, decks.PULL_OFF_AT - 1e-9),
        ("pull_off", "v(q2)", True, decks.PULL_OFF_AT - 1e-9, decks.STAGE_STOP - 1e-9),
    ))
    return {
        "ratio": found["ratio"],
        "capacitance_f": found["capacitance"],
        "push_on_s": edges["push_on"],
        "push_off_s": edges["push_off"],
        "pull_on_s": edges["pull_on"],
        "pull_off_s": edges["pull_off"],
        "stage": {key: [float(value) for value in column] for key, column in sweeps.items()},
    }


def ring_period(simulator, header, netlist, vdd):
    simulator.run("ring", decks.ring(header, netlist))
    vectors = simulator.raw("ring.raw")
    return extract.ring_period(vectors["time"], vectors["v(xdetector.launch)"], vdd / 2, decks.SETTLE)


def detector_parameters(simulator, header, netlist, code, vdd, period):
    simulator.run(f"detector{code}", decks.detector(header, netlist, code, period))
    vectors = simulator.raw(f"detector{code}.raw")
    half = vdd / 2

    # every decision must have settled before the triangle turned
    corners = decks.triangle(code, period)
    turning = [time for time, _ in corners[2::2]]
    for index, (push, no_pull) in enumerate(extract.settled_states(vectors, half, turning)):
        expected = index % 2 == 1
        if push != expected or no_pull != expected:
            raise BenchError(f"detector{code}: a decision was still pending at turning point {index + 1}")

    found = extract.detector(vectors, half, decks.SETTLE)
    return {
        "period_s": found["period"],
        "start_s": found["start"],
        "push_latency_s": found["push_latency"],
        "pull_latency_s": found["pull_latency"],
        "pull_phase_s": found["pull_phase"],
        "push_trip_v": found["push_trip"],
        "pull_trip_v": found["pull_trip"],
    }


def transistor_regulation(simulator, header, netlist, code, root):
    return logged_figures(simulator, f"regulation{code}", decks.regulation(header, netlist, code, root),
                          ("ripple_mv", "error_mv"))


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    simulator = Simulator(folder, root)

    try:
        ring = Job(ring_period, simulator, header, netlist, vdd)
        ring.start()
        stages = {code: Job(stage_parameters, simulator, header, netlist, code, vdd) for code in CODES}
        for job in stages.values():
            job.start()
        period = ring.value()
        detectors = {code: Job(detector_parameters, simulator, header, netlist, code, vdd, period)
                     for code in CODES}
        for job in detectors.values():
            job.start()
        regulations = {}
        if corner == TRANSISTOR_CORNER:
            regulations = {code: Job(transistor_regulation, simulator, header, netlist, code, root)
                           for code in CODES}
            for job in regulations.values():
                job.start()

        document = {
            "corner": corner,
            "vdd_v": vdd,
            "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
            "codes": {},
        }
        for code in CODES:
            entry = {"code_v": code / 10}
            entry.update(stages[code].value())
            entry.update(detectors[code].value())
            document["codes"][str(code)] = entry
        parameters.write(os.path.join(folder, "parameters.json"), document)
        transistors = {code: job.value() for code, job in regulations.items()}
    except (BenchError, extract.ExtractionError, parameters.ParameterError, OSError, KeyError,
            ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    report(document, transistors)
    return 0


def report(document, transistors):
    vdd = document["vdd_v"]
    lines = []
    for code in CODES:
        entry = document["codes"][str(code)]
        loop = parameters.loop(entry)
        code_v = entry["code_v"]
        ratio = entry["ratio"]
        stage = loop.stage
        hold, push, pull = stage.currents(code_v)

        regulation = figures.regulation(loop, code_v, entry["start_s"])
        step = figures.loadstep(loop, code_v, entry["start_s"])
        response = figures.response(loop, code_v, vdd)

        lines.append(f"code {code}")
        values = [
            ("period_ns", entry["period_s"] * 1e9),
            ("latency_ns", entry["push_latency_s"] * 1e9),
            ("trip_mv", (ratio * entry["push_trip_v"] - decks.VREF) * 1e3),
            ("deadzone_mv", ratio * (entry["pull_trip_v"] - entry["push_trip_v"]) * 1e3),
            ("divider_error_mv", (decks.VREF / ratio - code_v) * 1e3),
            ("ipush_ma", push * 1e3),
            ("ipull_ma", -pull * 1e3),
            ("cout_pf", entry["capacitance_f"] * 1e12),
            ("ripple_mv", regulation["ripple"] * 1e3),
            ("error_mv", regulation["error"] * 1e3),
            ("low_mv", regulation["low"] * 1e3),
            ("high_mv", regulation["high"] * 1e3),
            ("droop_mv", step["droop"] * 1e3),
            ("recovery_ns", step["recovery"] * 1e9),
            ("overshoot_limit_ns", response["overshoot"] * 1e9),
            ("undershoot_limit_ns", (response["undershoot_saturated"] if response["saturated_pull"]
                                     else response["undershoot_linear"]) * 1e9),
            ("pull_saturated", 1 if response["saturated_pull"] else 0),
            ("response_ns", max(response["overshoot_response"], response["undershoot_response"]) * 1e9),
            ("response_margin_ns", response["margin"] * 1e9),
        ]
        if code in transistors:
            measured = transistors[code]["ripple_mv"]
            values += [
                ("tran_ripple_mv", measured),
                ("tran_error_mv", transistors[code]["error_mv"]),
                ("ripple_error_pct", (regulation["ripple"] * 1e3 - measured) / measured * 100),
            ]
        lines += [f"{name} = {value:.6g}" for name, value in values]
    print("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
