import bisect
from dataclasses import dataclass

import numpy as np


@dataclass
class Stage:
    """Current into the output in each state of the output stage, against VOUT.

    hold is the current with both devices off (divider and leakage, so
    negative). push and pull are the currents with only that device on.
    """
    voltage: np.ndarray
    hold: np.ndarray
    push: np.ndarray
    pull: np.ndarray

    def currents(self, vout):
        """Hold current, push device current and pull device current at vout."""
        hold = _interp(vout, self.voltage, self.hold)
        push = _interp(vout, self.voltage, self.push) - hold
        pull = _interp(vout, self.voltage, self.pull) - hold
        return hold, push, pull


@dataclass
class Loop:
    """The regulator at one corner and code, referred to VOUT.

    Q1 is decided at t0 + k*period and Q2 pull_phase later. Each decision
    compares VOUT at push_latency (pull_latency) before its Q edge with
    push_trip (pull_trip). The device current follows its Q edge after
    the on or off delay.
    """
    period: float
    push_latency: float
    pull_latency: float
    pull_phase: float
    push_trip: float
    pull_trip: float
    push_on: float
    push_off: float
    pull_on: float
    pull_off: float
    capacitance: float
    stage: Stage


@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    push: np.ndarray
    pull: np.ndarray

    def window(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        return self.time[inside], self.vout[inside]

    def ripple(self, start, stop):
        _, vout = self.window(start, stop)
        return vout.max() - vout.min()

    def mean(self, start, stop):
        time, vout = self.window(start, stop)
        return np.trapezoid(vout, time) / (time[-1] - time[0])

    def lowest(self, start, stop):
        return self.window(start, stop)[1].min()

    def highest(self, start, stop):
        return self.window(start, stop)[1].max()

    def last_outside(self, level, band, start):
        """Last time after start at which VOUT lies more than band from level."""
        after = self.time > start
        outside = after & (np.abs(self.vout - level) > band)
        if not outside.any():
            return start
        return self.time[np.nonzero(outside)[0][-1]]


def _interp(x, xs, ys):
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    fraction = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + fraction * (ys[index + 1] - ys[index])


class Load:
    """Piecewise-linear load current, held at its last value."""

    def __init__(self, points):
        self.times = [float(time) for time, _ in points]
        self.currents = [float(current) for _, current in points]
        if any(later <= earlier for earlier, later in zip(self.times, self.times[1:])):
            raise ValueError("load times must rise")

    def __call__(self, time):
        if time <= self.times[0]:
            return self.currents[0]
        if time >= self.times[-1]:
            return self.currents[-1]
        return _interp(time, self.times, self.currents)


def simulate(loop, load, stop, vout, start_phase=None, steps_per_period=8):
    """Run the sampled loop from rest in HOLD, VOUT at vout, until stop."""
    if loop.pull_trip <= loop.push_trip:
        raise ValueError("the pull trip must lie above the push trip")
    if loop.period <= 0 or loop.capacitance <= 0:
        raise ValueError("period and capacitance must be positive")
    stage = loop.stage
    voltage = list(stage.voltage)
    hold_table = list(stage.hold)
    push_table = list(stage.push)
    pull_table = list(stage.pull)
    step = loop.period / steps_per_period

    def slope(time, level, pushing, pulling):
        hold = _interp(level, voltage, hold_table)
        current = hold - load(time)
        if pushing:
            current += _interp(level, voltage, push_table) - hold
        if pulling:
            current += _interp(level, voltage, pull_table) - hold
        return current / loop.capacitance

    # decisions and device edges, in time order
    first = loop.period if start_phase is None else start_phase
    ticks = []
    tick = first
    while tick < stop:
        ticks.append((tick, "q1"))
        ticks.append((tick + loop.pull_phase, "q2"))
        tick += loop.period
    ticks.sort()
    breaks = sorted(set(load.times))

    times = [0.0]
    levels = [vout]
    pushes = [False]
    pulls = [False]
    pushing = pulling = False
    q1 = False
    q2_low = False
    pending = []
    now = 0.0
    tick_index = 0

    def sample(at):
        if at <= times[0]:
            return levels[0]
        index = bisect.bisect_right(times, at) - 1
        if index >= len(times) - 1:
            return levels[-1]
        fraction = (at - times[index]) / (times[index + 1] - times[index])
        return levels[index] + fraction * (levels[index + 1] - levels[index])

    while now < stop:
        # next boundary: a decision, a device edge, a load corner or a plain step
        candidates = [now + step, stop]
        if tick_index < len(ticks):
            candidates.append(ticks[tick_index][0])
        if pending:
            candidates.append(pending[0][0])
        position = bisect.bisect_right(breaks, now)
        if position < len(breaks):
            candidates.append(breaks[position])
        target = min(candidates)

        # one RK4 step with the devices held
        span = target - now
        level = levels[-1]
        k1 = slope(now, level, pushing, pulling)
        k2 = slope(now + span / 2, level + span / 2 * k1, pushing, pulling)
        k3 = slope(now + span / 2, level + span / 2 * k2, pushing, pulling)
        k4 = slope(target, level + span * k3, pushing, pulling)
        now = target
        times.append(now)
        levels.append(level + span / 6 * (k1 + 2 * k2 + 2 * k3 + k4))
        pushes.append(pushing)
        pulls.append(pulling)

        # device edges that fall due
        while pending and pending[0][0] <= now:
            _, device, state = pending.pop(0)
            if device == "push":
                pushing = state
            else:
                pulling = state

        # decisions that fall due
        while tick_index < len(ticks) and ticks[tick_index][0] <= now:
            _, flop = ticks[tick_index]
            tick_index += 1
            if flop == "q1":
                state = sample(now - loop.push_latency) < loop.push_trip
                if state != q1:
                    q1 = state
                    delay = loop.push_on if state else loop.push_off
                    _schedule(pending, now + delay, "push", state)
            else:
                state = sample(now - loop.pull_latency) > loop.pull_trip
                if state != q2_low:
                    q2_low = state
                    delay = loop.pull_on if state else loop.pull_off
                    _schedule(pending, now + delay, "pull", state)

    return Trace(np.array(times), np.array(levels), np.array(pushes), np.array(pulls))


def _schedule(pending, time, device, state):
    pending.append((time, device, state))
    pending.sort()
