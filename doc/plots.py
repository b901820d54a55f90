#!/usr/bin/env python3
"""Datasheet plots from fresh signoff sim runs of the CI benches."""

import datetime
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/regulator.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

RUNS = {
    "loadstep": ["--at", "code=6,9"],
    "startup": ["--at", "code=9", "--at", "load_ma=2"],
    "deadzone": [],
}


def simulate(bench, extra, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS),
               *extra, "-j", "2", "--out", str(out.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    return command, result.returncode


def read_waveform(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names, {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def waveforms(out, bench):
    """Every waveform of one bench, keyed by its run folder below the bench."""
    found = {}
    for path in sorted((out / "spec" / bench).glob("**/waveform.txt")):
        key = str(path.parent.relative_to(out / "spec" / bench))
        found[key] = read_waveform(path)
    if not found:
        raise FileNotFoundError(f"no waveform of {bench} under {out}")
    return found


def corner_of(key):
    for corner in CORNERS:
        if key.startswith(corner):
            return corner
    raise ValueError(f"run folder {key} names no corner")


def label_of(key):
    return key.replace("_code_", ", code ").replace("_load_ma_", ", mA ").replace(".0", "")


def plot_loadstep(runs, target):
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.2), sharey=True)
    for axes, code in zip(panels, ("6", "9")):
        for key, wave in runs.items():
            if f"code_{code}" not in key:
                continue
            time_ns = wave["time"] * 1e9
            error_mv = (wave["v(vout)"] - wave["v(target)"]) * 1e3
            shown = (time_ns > 550) & (time_ns < 800)
            axes.plot(time_ns[shown], error_mv[shown], lw=0.9,
                      color=COLOURS[corner_of(key)], label=corner_of(key))
        axes.axvline(600, color="grey", lw=0.6)
        axes.set_title(f"0.{code} V code", fontsize=9)
        axes.set_xlabel("time (ns)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("VOUT less the code (mV)")
    panels[0].legend(fontsize=7)
    figure.suptitle("load step from 0.2 to 2 mA in 1 ns at 600 ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def plot_startup(runs, target):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for key, wave in runs.items():
        colour = COLOURS[corner_of(key)]
        time_ns = wave["time"] * 1e9
        axes.plot(time_ns, wave["v(vout)"], color=colour, lw=0.9,
                  label=f"VOUT, {label_of(key)}")
        axes.plot(time_ns, wave["v(vdd)"], ":", color=colour, lw=0.8)
    axes.axhline(1.0, color="grey", lw=0.6)
    axes.set_xlabel("time (ns), VDD (dotted) ramps in 1 us")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def plot_deadzone(runs, target):
    figure, (ramp, readout) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for key, wave in runs.items():
        colour = COLOURS[corner_of(key)]
        time_ns = wave["time"] * 1e9
        ramp.plot(time_ns, (wave["v(atest)"] - 0.5) * 1e3, color=colour, lw=0.9,
                  label=label_of(key))
        readout.plot(time_ns, wave["v(tdo)"], color=colour, lw=0.9)
    ramp.set_ylim(-9, 26)
    ramp.set_ylabel("ATEST less 0.5 V (mV)")
    ramp.legend(fontsize=6)
    readout.set_ylabel("TDO (V)")
    readout.set_xlim(80, None)
    readout.set_xlabel("time (ns), Q1 read until 390 ns, then Q2 with READ_SEL set")
    for axes in (ramp, readout):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def run_all(out_root):
    """Runs every bench and keeps the record of the runs beside them."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"Commit {commit}{' with uncommitted changes' if dirty else ''}, run on {started}."]
    for bench, extra in RUNS.items():
        command, status = simulate(bench, extra, out_root / bench)
        lines.append(f"{' '.join(command)}   (exit status {status})")
    (out_root / "record.txt").write_text("\n".join(lines) + "\n")


def main():
    out_root = ROOT / "build" / "plots"
    if "--plot-only" not in sys.argv[1:]:
        run_all(out_root)
    # the commands run in the project's root, so they are shown with paths from there
    stamp, *commands = (out_root / "record.txt").read_text().replace(f"{ROOT}/", "").splitlines()

    plot_loadstep(waveforms(out_root / "loadstep", "loadstep"), ROOT / "doc" / "loadstep.png")
    plot_startup(waveforms(out_root / "startup", "startup"), ROOT / "doc" / "startup.png")
    plot_deadzone(waveforms(out_root / "deadzone", "deadzone"), ROOT / "doc" / "deadzone.png")

    lines = ["Plot runs", "---------", "",
             "Generated by doc/plots.py, which made doc/loadstep.png, doc/startup.png and "
             "doc/deadzone.png from these runs.",
             "",
             f"{stamp} The circuit is the one CI signs off, the regulator schematic with "
             "the extracted detector.",
             "", "::", ""]
    lines += [f"   {command}" for command in commands]
    (ROOT / "doc" / "plots_run.rst").write_text("\n".join(lines) + "\n")
    return 0 if all(command.endswith("(exit status 0)") for command in commands) else 1


if __name__ == "__main__":
    sys.exit(main())
