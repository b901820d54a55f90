import math

import numpy as np


# limit cycle of a sampled push-pull loop, referred to the trip

def swing(push, load, response, capacitance):
    """Lowest and highest output about the trip.

    The output falls under the load alone for one response time before the
    push starts, and rises by the push less the load for one response time
    before it stops.
    """
    return -load * response / capacitance, (push - load) * response / capacitance


def ripple_bound(push, response, capacitance):
    low, high = swing(push, 0.0, response, capacitance)
    return high - low


def centre(push, load, response, capacitance):
    low, high = swing(push, load, response, capacitance)
    return (low + high) / 2


def droop(step, time, capacitance):
    return step * time / capacitance


def response_time(period, latency, device_delay):
    """Worst time from the output crossing a trip to the device current changing.

    The crossing can fall just after a sample, so a whole period passes
    before the next one.
    """
    return period + latency + device_delay


# response-time constraint of Hsieh and Hwang, Section II-B

def overshoot_time(capacitance, k, threshold, vdd, start, bound):
    """Equation (6): time for a linear-region push, unloaded, to lift VOUT from start to bound."""
    if not bound > start:
        raise ValueError("the overshoot bound must lie above the start level")
    if not (bound < vdd and vdd + start - 2 * threshold > 0):
        raise ValueError("the push leaves its linear region between start and bound")
    ratio = (vdd - start) / (vdd - bound) * (vdd + bound - 2 * threshold) / (vdd + start - 2 * threshold)
    return capacitance / (k * (vdd - threshold)) * math.log(ratio)


def undershoot_time_linear(capacitance, k, threshold, vdd, load, start, bound):
    """Equation (10): time for a linear-region pull and the load to bring VOUT from start down to bound."""
    if not start > bound:
        raise ValueError("the undershoot bound must lie below the start level")
    if bound <= 0:
        raise ValueError("the undershoot bound must lie above ground")
    a = 2 * (threshold - vdd)
    b = -2 * load / k
    root = math.sqrt(a * a - 4 * b)
    product = (a + 2 * bound) * (a + 2 * start) / (a * a - 4 * b)
    upper = -1 + 2 * (bound - start) / root + product
    lower = -1 + 2 * (start - bound) / root + product
    return 2 * capacitance / (k * root) * math.log(upper / lower)


def undershoot_time_saturated(capacitance, a, modulation, load, start, bound):
    """Equation (12): the same with the pull saturated, a = k (VDD - Vth)^2."""
    if not start > bound:
        raise ValueError("the undershoot bound must lie below the start level")
    if modulation == 0:
        return capacitance * (start - bound) / (a / 2 + load)
    ratio = (a * modulation * start + a + 2 * load) / (a * modulation * bound + a + 2 * load)
    return 2 * capacitance / (a * modulation) * math.log(ratio)


def tightest(constraints):
    """Name and value of the smallest entry, such as the least response-time margin."""
    if not constraints:
        raise ValueError("no constraint given")
    name = min(constraints, key=lambda key: constraints[key])
    return name, constraints[name]


# square-law fits to the block currents

def _solve(columns, current):
    matrix = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, current, rcond=None)
    if rank < len(columns):
        raise ValueError("too few distinct points for the fit")
    residual = current - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_push(vout, current, vdd):
    """k and Vth of equation (3), I = k/2 (VDD - V)(VDD + V - 2 Vth), and the rms misfit."""
    (half_k, minus_k_vth), misfit = _solve([vdd ** 2 - vout ** 2, vdd - vout], current)
    k = 2 * half_k
    return k, -minus_k_vth / k, misfit


def fit_pull_linear(vout, current, vdd):
    """k and Vth of equation (8), I = k/2 V (2 VDD - 2 Vth - V), and the rms misfit."""
    (slope, square), misfit = _solve([vout, vout ** 2], current)
    k = -2 * square
    return k, vdd - slope / k, misfit


def fit_pull_saturated(vout, current):
    """a and lambda of equation (11), I = a/2 (1 + lambda V), and the rms misfit."""
    (offset, slope), misfit = _solve([np.ones_like(vout), vout], current)
    return 2 * offset, slope / offset, misfit
