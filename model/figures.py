import numpy as np

from model import limits
from model.loop import Load, simulate

# the regulation and load-step benches
LOAD = 2e-3
SETTLED = 0.5e-6
REGULATION_STOP = 1.5e-6
STEP_LOW = 0.2e-3
STEP_TIME = 0.6e-6
STEP_EDGE = 1e-9
STEP_STOP = 1e-6
BAND = 30e-3

# response-time bounds: half the specification's 100 mV ripple each way
RIPPLE_BOUND = 50e-3
FIT_SPAN = 0.1


def regulation(loop, code_v, start):
    trace = simulate(loop, Load([(0.0, LOAD)]), REGULATION_STOP, code_v, start)
    return {
        "ripple": trace.ripple(SETTLED, REGULATION_STOP),
        "error": trace.mean(SETTLED, REGULATION_STOP) - code_v,
        "low": trace.lowest(SETTLED, REGULATION_STOP) - code_v,
        "high": trace.highest(SETTLED, REGULATION_STOP) - code_v,
    }


def loadstep(loop, code_v, start):
    load = Load([(0.0, STEP_LOW), (STEP_TIME, STEP_LOW), (STEP_TIME + STEP_EDGE, LOAD)])
    trace = simulate(loop, load, STEP_STOP, code_v, start)
    before = trace.mean(SETTLED, STEP_TIME)
    return {
        "droop": before - trace.lowest(STEP_TIME, STEP_STOP),
        "recovery": trace.last_outside(code_v, BAND, STEP_TIME) - STEP_TIME,
    }


def response(loop, code_v, vdd):
    """Response-time constraints of the code against the loop's own response time.

    The detector resolution is taken as the dead zone at the output, so an
    overshoot starts two dead zones below the code and an undershoot two
    dead zones above it.
    """
    resolution = loop.pull_trip - loop.push_trip
    near = np.abs(loop.stage.voltage - code_v) <= FIT_SPAN + 1e-9
    vout = loop.stage.voltage[near]
    push = loop.stage.push[near] - loop.stage.hold[near]
    pull = loop.stage.hold[near] - loop.stage.pull[near]

    k_push, vth_push, _ = limits.fit_push(vout, push, vdd)
    overshoot = limits.overshoot_time(loop.capacitance, k_push, vth_push, vdd,
                                      code_v - 2 * resolution, code_v + RIPPLE_BOUND)

    start = code_v + 2 * resolution
    bound = code_v - RIPPLE_BOUND
    k_pull, vth_pull, linear_misfit = limits.fit_pull_linear(vout, pull, vdd)
    a_pull, modulation, saturated_misfit = limits.fit_pull_saturated(vout, pull)
    linear = limits.undershoot_time_linear(loop.capacitance, k_pull, vth_pull, vdd, LOAD, start, bound)
    saturated = limits.undershoot_time_saturated(loop.capacitance, a_pull, modulation, LOAD, start, bound)
    saturated_pull = saturated_misfit <= linear_misfit

    overshoot_response = limits.response_time(loop.period, loop.push_latency, loop.push_off)
    undershoot_response = max(limits.response_time(loop.period, loop.pull_latency, loop.pull_off),
                              limits.response_time(loop.period, loop.push_latency, loop.push_on))
    undershoot = saturated if saturated_pull else linear
    binding, margin = limits.tightest({
        "overshoot": overshoot - overshoot_response,
        "undershoot": undershoot - undershoot_response,
    })
    return {
        "overshoot": overshoot,
        "undershoot_linear": linear,
        "undershoot_saturated": saturated,
        "saturated_pull": saturated_pull,
        "overshoot_response": overshoot_response,
        "undershoot_response": undershoot_response,
        "binding": binding,
        "margin": margin,
    }
