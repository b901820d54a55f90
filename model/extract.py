import re

import numpy as np

from model.raw import crossings

VREF = 0.5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class ExtractionError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of an ngspice log, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ExtractionError(f"unreadable figure line: {line.strip()}")
    return found


def ring_period(time, launch, half, settle):
    edges = crossings(time, launch, half, True)
    edges = edges[edges > settle]
    if len(edges) < 3:
        raise ExtractionError(f"the ring gave {len(edges)} edges after settling")
    return float(np.mean(np.diff(edges)))


def _nearest_edges(edges, targets, limit):
    """Edge nearest each target and within limit of it, else nan."""
    index = np.clip(np.searchsorted(edges, targets), 1, len(edges) - 1)
    before = edges[index - 1]
    after = edges[index]
    found = np.where(targets - before < after - targets, before, after)
    found[np.abs(found - targets) > limit] = np.nan
    return found


def _next_edges(edges, starts, limit):
    """First edge after each start and within limit of it, else nan."""
    index = np.searchsorted(edges, starts)
    found = np.full(len(starts), np.nan)
    inside = index < len(edges)
    found[inside] = edges[index[inside]]
    found[found - starts > limit] = np.nan
    return found


def threshold(levels, asserted):
    """Level that best splits the decisions: asserted below it, released above it.

    Returns the level and the count of decisions on the wrong side of it.
    Where several levels do equally well, the middle of their range is taken.
    """
    order = np.argsort(levels)
    levels = levels[order]
    asserted = asserted[order]
    if asserted.all() or not asserted.any():
        raise ExtractionError("the decision never changed over the triangle")

    # wrong decisions for a split below each sorted level and above the last
    released_below = np.concatenate([[0], np.cumsum(~asserted)])
    asserted_above = np.concatenate([np.cumsum(asserted[::-1])[::-1], [0]])
    wrong = released_below + asserted_above
    best = np.nonzero(wrong == wrong.min())[0]
    edges = np.concatenate([[levels[0]], (levels[1:] + levels[:-1]) / 2, [levels[-1]]])
    return float((edges[best[0]] + edges[best[-1]]) / 2), int(wrong.min())


def detector(vectors, half, settle, search_step=5e-12):
    """Ring period, sample latency, Q phases and trips from the triangle run.

    Each period the comparison edge D reaches its flop some skew before the
    clock edge C. The skew follows the output at one instant, the sample,
    and the sample latency is the lag that makes that fit best. The trips
    are the output levels at the sample that split the decisions.
    """
    time = vectors["time"]
    vout = vectors["v(vout)"]
    launch = crossings(time, vectors["v(xdetector.launch)"], half, True)
    launch = launch[launch > settle]
    if len(launch) < 20:
        raise ExtractionError(f"only {len(launch)} ring periods after settling")
    period = float(np.mean(np.diff(launch)))
    starts = launch[:-2]

    result = {"period": period}
    ticks = {}
    for flop, q_name, c_name, d_name in (("push", "v(q1)", "v(xdetector.c1)", "v(xdetector.d1)"),
                                         ("pull", "v(q2)", "v(xdetector.c2)", "v(xdetector.d2)")):
        clock_edges = crossings(time, vectors[c_name], half, True)
        clock_all = _next_edges(clock_edges, starts, period)
        data_edges = crossings(time, vectors[d_name], half, True)
        if len(data_edges) < 2:
            raise ExtractionError(f"{flop} flop: the comparison line never switched")
        data = _nearest_edges(data_edges, clock_all, period / 2)
        good = ~np.isnan(clock_all) & ~np.isnan(data)
        if good.sum() < 20:
            raise ExtractionError(f"{flop} flop: clock or data edge missing in most periods")
        clock = clock_all[good]
        skew = clock - data[good]

        # clock to Q, from every Q edge back to its clock edge
        q = vectors[q_name]
        q_edges = np.sort(np.concatenate([crossings(time, q, half, True), crossings(time, q, half, False)]))
        q_edges = q_edges[q_edges > clock[0]]
        if len(q_edges) < 4:
            raise ExtractionError(f"{flop} flop: Q changed {len(q_edges)} times over the triangle")
        behind = np.searchsorted(clock, q_edges) - 1
        clock_to_q = float(np.median(q_edges - clock[behind]))

        # decision of each period, read at the next clock edge
        state = np.interp(clock[1:], time, q) > half
        clock_now = clock[:-1]
        skew = skew[:-1]

        # sample latency: the lag at which the skew is most nearly linear in VOUT
        changes = clock_now[1:][state[1:] != state[:-1]]
        guess = np.median(np.interp(changes, time, vout))
        window = 0.01 * guess / VREF
        lags = np.arange(0.0, 2.0 * period, search_step)
        misfit = np.full(len(lags), np.inf)
        for index, lag in enumerate(lags):
            level = np.interp(clock_now - lag, time, vout)
            near = np.abs(level - guess) < window
            if near.sum() >= 10:
                fit = np.polyfit(level[near], skew[near], 1)
                misfit[index] = np.sqrt(np.mean((np.polyval(fit, level[near]) - skew[near]) ** 2))
        if not np.isfinite(misfit).any():
            raise ExtractionError(f"{flop} flop: too few periods near the trip")
        lag = float(lags[np.argmin(misfit)])
        level = np.interp(clock_now - lag, time, vout)
        near = np.abs(level - guess) < window
        if np.polyfit(level[near], skew[near], 1)[0] >= 0:
            raise ExtractionError(f"{flop} flop: the comparison edge does not slow as VOUT rises")

        # Q1 high asks for push, Q2 high holds the pull off
        trip, wrong = threshold(level, state)

        result[f"{flop}_latency"] = lag + clock_to_q
        result[f"{flop}_trip"] = trip
        result[f"{flop}_wrong"] = wrong
        result[f"{flop}_misfit"] = float(misfit.min())
        ticks[flop] = clock_all + clock_to_q
        if flop == "push":
            result["start"] = float(clock_edges[0] + clock_to_q)

    phase = ticks["pull"] - ticks["push"]
    result["pull_phase"] = float(np.median(phase[~np.isnan(phase)]))
    if result["pull_trip"] <= result["push_trip"]:
        raise ExtractionError("the pull trips at or below the push trip")
    return result


def settled_states(vectors, half, corners):
    """Q1 and Q2 at each turning point of the triangle, to show every decision settled on the ramp."""
    time = vectors["time"]
    return [(np.interp(at, time, vectors["v(q1)"]) > half, np.interp(at, time, vectors["v(q2)"]) > half)
            for at in corners]


def edge_delays(vectors, half, events):
    """Delay from each Q edge to the middle of the output current change.

    events: (name, Q vector, rising, before, after) with the times at which
    the current is read before and after the edge.
    """
    time = vectors["time"]
    current = vectors["i(vout)"]
    delays = {}
    for name, q_name, rising, before, after in events:
        q_edges = crossings(time, vectors[q_name], half, rising)
        q_edges = q_edges[(q_edges > before) & (q_edges < after)]
        if len(q_edges) != 1:
            raise ExtractionError(f"{name}: {len(q_edges)} Q edges between the reads")
        start = float(np.interp(before, time, current))
        end = float(np.interp(after, time, current))
        if abs(end - start) < 1e-5:
            raise ExtractionError(f"{name}: the output current did not change")
        middle = crossings(time, current, (start + end) / 2, end > start)
        middle = middle[middle > q_edges[0] - 0.5e-9]
        if len(middle) == 0:
            raise ExtractionError(f"{name}: the output current never crossed its middle")
        delays[name] = float(middle[0] - q_edges[0])
    return delays
