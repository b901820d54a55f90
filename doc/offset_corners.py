#!/usr/bin/env python3
"""Rewrite the record of the offset bench's mismatch runs at the CI corners.

Usage: doc/offset_corners.py --run RUN --record RECORD [--command ...] [--status ...] [--log ...],
where RUN is the out folder of one signoff sim of the offset bench with --samples.
"""

import argparse
import datetime
import os
import re
import statistics
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^offset_mv = (\S+)\s*$")
ERROR = re.compile(r"^Error: .*$")


def sample_number(name, corner):
    match = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", name)
    return int(match.group(1)) if match else None


def read_samples(run, corner):
    """Each sample's figure, or None with the reason where it printed none."""
    folder = os.path.join(run, "spec", "offset")
    try:
        names = os.listdir(folder)
    except OSError:
        return []
    samples = []
    for name in names:
        number = sample_number(name, corner)
        if number is None:
            continue
        path = os.path.join(folder, name, "run.log")
        try:
            with open(path, errors="replace") as handle:
                lines = handle.read().splitlines()
        except OSError:
            samples.append((number, None, "no log"))
            continue
        values = [FIGURE.match(line).group(1) for line in lines if FIGURE.match(line)]
        errors = [line for line in lines if ERROR.match(line)]
        if len(values) != 1:
            reason = errors[-1] if errors else f"{len(values)} figures printed"
            samples.append((number, None, reason))
            continue
        try:
            value = float(values[0])
        except ValueError:
            samples.append((number, None, f"garbled figure {values[0]!r}"))
            continue
        if value != value or abs(value) == float("inf"):
            samples.append((number, None, f"figure {values[0]!r} is not finite"))
            continue
        samples.append((number, value, ""))
    return sorted(samples)


def printed_sigma(printed, corner):
    """The sigma that signoff printed for the corner's samples, or None."""
    pattern = re.compile(r"^offset " + re.escape(corner) + r" mismatch:.*\boffset_mv=[^(]*\(sigma ([^)]+)\)")
    for line in printed:
        match = pattern.match(line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                return None
    return None


def commit():
    try:
        name = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"]).returncode != 0
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return name + " with uncommitted changes" if dirty else name


def table(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def summarise(run, printed):
    rows, failures = [], []
    for corner in CORNERS:
        samples = read_samples(run, corner)
        values = [value for _, value, _ in samples if value is not None]
        failures += [f"{corner}, sample {number}: {reason}" for number, value, reason in samples if value is None]
        sigma = printed_sigma(printed, corner)
        if not samples:
            failures.append(f"{corner}: no sample ran")
        if sigma is None:
            failures.append(f"{corner}: signoff printed no sigma")
        if values:
            rows.append((corner, f"{len(values)} of {len(samples)}", "none" if sigma is None else f"{sigma:.3g}",
                         f"{statistics.fmean(values):+.2f}", f"{min(values):+.2f}", f"{max(values):+.2f}"))
        else:
            rows.append((corner, f"0 of {len(samples)}", "none", "none", "none", "none"))
    return rows, failures


def main(arguments=None):
    options = argparse.ArgumentParser(description="write the record of the offset runs at the CI corners")
    options.add_argument("--run", required=True, help="out folder of signoff sim for the offset bench")
    options.add_argument("--record", required=True, help="reStructuredText record to write")
    options.add_argument("--command", default="", help="the signoff sim command that made the run")
    options.add_argument("--status", default="", help="exit status of that command")
    options.add_argument("--log", help="what that command printed")
    options = options.parse_args(arguments)

    printed, failures = [], []
    if options.log:
        try:
            with open(options.log, errors="replace") as handle:
                printed = handle.read().splitlines()
        except OSError as error:
            failures.append(f"no log of the signoff run ({error.strerror})")
    rows, missing = summarise(options.run, printed)
    failures += missing

    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "Detector offset at the CI corners",
        "=================================",
        "",
        "This record is generated by ``make offset-corners`` (``doc/offset_corners.py``)",
        "and is rewritten whole by each run. The target runs 30 fixed-seed mismatch",
        "samples of the offset bench on the extracted detector (``signoff/detector.toml``)",
        "at tt, ss_cold and ff_hot, the corners at which CI also holds the offset",
        "rows. Sigma is the figure that signoff printed for each corner, and the",
        "mean, least and greatest offsets are taken from the samples' own figures.",
        "All figures are at VCMP, in mV, from the extracted detector.",
        "",
        "Last run",
        "--------",
        "",
        f"Commit {commit()}, run on {date}.",
    ]
    if options.command:
        lines += [f"This command ended with exit status {options.status or 'unknown'}::", "",
                  f"   {options.command}", ""]
    lines += table(rows, ("corner", "samples with a figure", "sigma (mV)", "mean (mV)", "least (mV)",
                          "greatest (mV)"))
    lines += ["", "Failures", "~~~~~~~~", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    if printed:
        lines += ["", "Printed by signoff", "~~~~~~~~~~~~~~~~~~", "", "::", ""]
        lines += [f"   {line}" for line in printed]
    with open(options.record, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    for failure in failures:
        print(f"offset corners: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
