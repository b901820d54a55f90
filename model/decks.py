import os

GOLDEN = 0.6180339887498949

# divided-node triangle: levels against VREF, and the move in one ring period
TRIANGLE_STEP = 2e-3
TRIANGLE_BELOW = 8e-3
TRIANGLE_ABOVE = 40e-3
TRIANGLE_RAMPS = 12
TRIANGLE_REACH = 2.5
SETTLE = 100e-9
VREF = 0.5

SWEEP_START = 0.2
SWEEP_STEP = 0.01
AC_FREQUENCY = 1e6

# Q1 and Q2 edges of the output-stage transient
PUSH_ON_AT = 10e-9
PUSH_OFF_AT = 30e-9
PULL_ON_AT = 50e-9
PULL_OFF_AT = 70e-9
STAGE_STOP = 90e-9


def _head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def ring(header, netlist):
    """Detector alone with VCMP at VREF, for the ring period that sizes the triangle."""
    return _head("model: ring period of the detector alone", header, netlist) + f"""vdd vdd 0 {{vdd}}
vref_pin vref_pin 0 {VREF}
rref vref_pin vref 10k
cpad_vref vref 0 1p
vcmp_pin vcmp_pin 0 {VREF}
rcmp vcmp_pin vcmp 50k
xdetector vdd 0 vref vcmp q1 q2 detector
xload_q1 q1 0 cparasitic c=9f
xload_q2 q2 0 cparasitic c=9f
.save v(xdetector.launch)
.tran 0.1n {SETTLE + 60e-9:.6g} 0 0.1n uic
.control
run
write ring.raw
.endc
.end
"""


def triangle(code, period):
    """Output levels of the triangle at code, as (time, VOUT) corners.

    The divided node moves TRIANGLE_STEP a period, well under the dead zone,
    so the two flops resolve their trips on different periods. Each ramp
    carries on TRIANGLE_REACH periods past the trip window, so a decision
    taken late still falls on the ramp. The turning points are held for a
    golden-ratio share of a period to spread the crossings over the ring
    phase.
    """
    scale = code / 10 / VREF
    reach = TRIANGLE_STEP * TRIANGLE_REACH
    low = (VREF - TRIANGLE_BELOW - reach) * scale
    high = (VREF + TRIANGLE_ABOVE + reach) * scale
    ramp = (high - low) / (TRIANGLE_STEP * scale) * period

    points = [(0.0, low), (SETTLE, low)]
    time = SETTLE
    for index in range(TRIANGLE_RAMPS):
        level = high if index % 2 == 0 else low
        time += ramp
        points.append((time, level))
        time += period * ((index + 1) * GOLDEN % 1.0)
        points.append((time, level))
    return points


def detector(header, netlist, code, period):
    """Divider, test mux and detector as in the core, with VOUT forced on a triangle."""
    points = triangle(code, period)
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    stop = points[-1][0]
    return _head(f"model: detector trips and latency at code {code}", header, netlist) + f""".param code={code}
vdd vdd 0 {{vdd}}
.include $ROOT/benches/include/tied_pins.inc
ratest atest 0 1k
catest atest 0 10p

* output forced on the triangle
vforce vout 0 pwl({pwl})

xdivider vdd 0 vout code1 code0 vtap divider
xtestmux vdd 0 vtap atest vcmp 0 0 testmux
xdetector vdd 0 vref vcmp q1 q2 detector
xwire_vtap vtap 0 cparasitic c=3f
xwire_vcmp vcmp 0 cparasitic c=2f
xwire_vref vref 0 cparasitic c=5f
xwire_q1 q1 0 cparasitic c=6f
xwire_q2 q2 0 cparasitic c=6f

* push and pull gating inputs
xgate_q1 q1 0 cparasitic c=3f
xgate_q2 q2 0 cparasitic c=3f

.save v(vout) v(q1) v(q2) v(xdetector.launch) v(xdetector.c1) v(xdetector.c2) v(xdetector.d1) v(xdetector.d2)
.tran 0.1n {stop:.6g} 0 0.1n uic
.control
run
write detector{code}.raw
.endc
.end
"""


def stage(header, netlist, code, vdd):
    """Push, pull, divider and decap on a forced output, Q1 and Q2 from flop-like drivers."""
    high = f"{vdd:.6g}"
    edges = (f"pwl(0 {high} {PUSH_ON_AT:.6g} {high} {PUSH_ON_AT + 100e-12:.6g} 0 "
             f"{PUSH_OFF_AT:.6g} 0 {PUSH_OFF_AT + 100e-12:.6g} {high})")
    pull_edges = (f"pwl(0 0 {PULL_ON_AT:.6g} 0 {PULL_ON_AT + 100e-12:.6g} {high} "
                  f"{PULL_OFF_AT:.6g} {high} {PULL_OFF_AT + 100e-12:.6g} 0)")
    stop = vdd + SWEEP_STEP / 2
    return _head(f"model: output stage at code {code}", header, netlist) + f""".param code={code}
vdd vdd 0 {{vdd}}
.include $ROOT/benches/include/tied_pins.inc
vdrive vdrive 0 {{vdd}}
vout vout 0 dc {{code/10}} ac 1

* flop output stages, inverting, so Q1 is high while vq1 is low
vq1 q1_in 0 dc 0 {edges}
vq2 q2_in 0 dc 0 {pull_edges}
xq1n q1 q1_in 0 0 sg13_lv_nmos w=0.15u l=0.13u
xq1p q1 q1_in vdrive vdrive sg13_lv_pmos w=0.3u l=0.13u
xq2n q2 q2_in 0 0 sg13_lv_nmos w=0.15u l=0.13u
xq2p q2 q2_in vdrive vdrive sg13_lv_pmos w=0.3u l=0.13u
xwire_q1 q1 0 cparasitic c=6f
xwire_q2 q2 0 cparasitic c=6f

xpush vdd 0 vout q1 pen3 pen2 pen1 pen0 0 0 push
xpull vdd 0 vout q2 0 pull
xdivider vdd 0 vout code1 code0 vtap divider
xdecap vout 0 decap
xwire_vtap vtap 0 cparasitic c=5f

.control
save vout#branch v(vtap) v(vout) v(q1) v(q2)

* divider ratio in HOLD
alter vq1 dc = {high}
alter vq2 dc = 0
op
let ratio = v(vtap)/v(vout)
echo "ratio = $&ratio"

* output capacitance in HOLD
ac lin 1 {AC_FREQUENCY:.6g} {AC_FREQUENCY:.6g}
let capacitance = -imag(vout#branch)/(2*pi*{AC_FREQUENCY:.6g})
echo "capacitance = $&capacitance"

* current into the output in each state
dc vout {SWEEP_START} {stop:.6g} {SWEEP_STEP}
write stage{code}_hold.raw vout#branch
alter vq1 dc = 0
dc vout {SWEEP_START} {stop:.6g} {SWEEP_STEP}
write stage{code}_push.raw vout#branch
alter vq1 dc = {high}
alter vq2 dc = {high}
dc vout {SWEEP_START} {stop:.6g} {SWEEP_STEP}
write stage{code}_pull.raw vout#branch

* device edges at the code
alter vq2 dc = 0
alter vout dc = {code / 10:.6g}
option noinit
tran 0.01n {STAGE_STOP:.6g}
write stage{code}_edges.raw vout#branch v(q1) v(q2)
.endc
.end
"""


def regulation(header, netlist, code, root):
    """The regulation bench itself, at code, through the given header and cells."""
    with open(os.path.join(root, "benches", "regulation.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    return _head(f"model: regulation bench at code {code}", header, netlist) + f".param code={code}\n{body}\n"
