Model of output error
=====================

The model treats the regulator as the sampled loop that it is. Once per
ring period T each flop of the detector decides from the output at one
instant, a latency L before its Q edge. Q1 asks for push while that sample
lies below the push trip, and Q2 turns the pull on while it lies above the
pull trip. Each device current follows its Q edge after its own on or off
delay. Between decisions the output obeys

.. math::

   C \frac{dV}{dt} = I_{hold}(V) + p\,[I_{push}(V) - I_{hold}(V)]
                   + q\,[I_{pull}(V) - I_{hold}(V)] - I_{load}(t)

where p and q are 1 while the push and the pull are on, and the three
currents are those that the output stage delivers into VOUT in HOLD, with
the push on and with the pull on. The hold current is the divider's and the
leakage. The loop is integrated by fourth-order Runge-Kutta steps between
decisions, device edges and load corners (``model/loop.py``). The ripple,
mean error and droop come from this simulation, under the load of the
regulation and load-step benches and over the same windows.

Dead zone, detector offset and divider error enter through the two trips,
which the bench measures at VOUT through the real divider. The model prints
them referred to the divided node (``trip_mv`` against VREF, ``deadzone_mv``)
and the divider's own error at the output (``divider_error_mv``). The
offset is the systematic one of the nominal detector. Mismatch is held by
the offset bench and is not in the model's figures.

Parameters
----------

The bench ``model`` (``model/bench.py``, a command bench of
``signoff/regulator.toml``) writes its own decks in the run folder at each
corner, through the corner's header and cells, and keeps what it extracts in
``parameters.json`` there. Only the 0.6 and 0.9 V codes are characterised.

=====================  =============================================  =============================
parameter              deck and method                                tt, 0.6 / 0.9 V code
=====================  =============================================  =============================
ring period T          ``detector6``, ``detector9``: launch edges     3.466 ns
sample latency L       skew of D against C fitted to VOUT at a lag    2.07 / 1.59 ns
push and pull trips    levels at the sample that split the decisions  see Results
on and off delays      ``stage6``, ``stage9``: Q edge to mid-current  0.41 and 0.27 ns (push)
currents against VOUT  same decks, DC sweeps in the three states      4.17 / 5.13 mA (push at code)
output capacitance     same decks, AC at 1 MHz in HOLD                1005.6 pF
divider ratio          same decks, operating point in HOLD            0.8333 / 0.5556
=====================  =============================================  =============================

The detector decks hold the divider, test mux and detector as they are in
the core, with VOUT forced on a triangle. The divided node moves 2 mV a ring
period, well under the dead zone, so the two flops resolve on different
periods. Each ramp spans 8 mV below VREF to 40 mV above it at the divided
node, twice the dead-zone row's 20 mV, so a dead zone past that row still
reads as a figure, and carries on 2.5 periods past that window. A short
run of the detector alone (``ring``) gives the period that sizes the
triangle. Each period the comparison edge D reaches its flop some skew
before the clock edge C. That skew follows VOUT at one instant, and the lag
at which it fits a straight line best is the sample latency. The trip is the
level at the sample that splits the decisions with the fewest on the wrong
side. Every decision must have settled before the triangle turns, or the
bench fails.

At tt the bench also runs ``benches/regulation.sp`` itself at the 0.6 and
0.9 V codes, through the same header and cells, and prints
``ripple_error_pct``, the model's ripple less the transistor ripple as a
share of the transistor ripple. Two ngspice processes run at a time.

Response-time constraint
------------------------

The constraint of Hsieh and Hwang ("All Digital Linear Voltage Regulator
for Super- to Near-Threshold Operation", Section II-B, equations 1 to 12)
gives the response time that keeps an overshoot or an undershoot within its
bound. ``model/limits.py`` holds equations 6, 10 and 12, and square-law fits
of the push (equation 3) and of the pull in its linear (equation 8) and
saturated (equation 11) regions to the block currents within 0.1 V of the
code. The undershoot uses the region whose fit is closer.

The bounds are half the specification's 100 mV ripple each way, as in the
paper's Table IV. The detector's resolution is taken as the dead zone at the
output, so the overshoot starts two dead zones below the code and the
undershoot two dead zones above it, under the full 2 mA. The loop's own
response time is a whole period plus the latency and the device delay,
because a crossing can fall just after a sample. ``response_margin_ns`` is
the least of the two margins.

The same module holds the closed forms of the limit cycle. The output swings
from the trip less I_load·T_R/C to the trip plus (I_push − I_load)·T_R/C, so
the ripple is at most I_push·T_R/C, and a droop is ΔI·t/C. The unit tests
hold the simulation to these with zero latency and with latency.

Figures
-------

The bench prints each figure once for the 0.6 V code and then once for the
0.9 V code.

=======================  =====================================================
figure                   meaning
=======================  =====================================================
period_ns, latency_ns    ring period, push sample latency
trip_mv, deadzone_mv     push trip against VREF and dead zone, at the divided node
divider_error_mv         0.5 V over the divider ratio, less the code
ipush_ma, ipull_ma       device currents at the code
cout_pf                  output capacitance
ripple_mv, error_mv      ripple and mean error at 2 mA, 0.5 to 1.5 us
low_mv, high_mv          extremes of that window against the code
droop_mv, recovery_ns    0.2 to 2 mA step in 1 ns at 0.6 us, as the load-step bench
overshoot_limit_ns       equation 6 for the bounds above
undershoot_limit_ns      equation 10 or 12, pull_saturated = 1 for 12
response_ns              the loop's own response time
response_margin_ns       least margin of the two
tran_ripple_mv           transistor ripple from the regulation bench (tt)
ripple_error_pct         model against transistor ripple (tt)
=======================  =====================================================

Own rows of ``signoff/regulator.toml`` hold the dead zone (3 to 20 mV), the
ripple (100 mV), the mean error (±30 mV), the droop (120 mV) and the
response margin (0 ns or more) at every corner.

Results
-------

The figures below come from ``make model-profiles`` on commit ed1fecc, whose
triangle reached 18 mV above VREF. With the 40 mV triangle a ``signoff sim``
of the bench at tt read the model ripple 2.6 % and 10.3 % above the
transistors' at the 0.6 and 0.9 V codes, and the datasheet gives the figures
of the CI run. The figures of ed1fecc come from ``signoff sim`` of the model
bench at the three corners, detector extracted. The transistor figures are those of the CI run of bad345d in the
README, except the tt ripple, which the bench ran itself.

=======================  ==============  ================  ==============
figure, 0.6 / 0.9 V      tt              ss_cold           ff_hot
=======================  ==============  ================  ==============
model ripple             24.3 / 23.4 mV  38.7 / 31.9 mV    24.3 / 30.0 mV
transistor ripple        23.6 / 21.2 mV  33.7 / 31.5 mV    24.7 / 36.0 mV
ripple_error_pct         +3.1 / +10.2 %
model error              −2.5 / +2.2 mV  −11.0 / −11.2 mV  +4.1 / +7.2 mV
transistor error         −2.1 / −0.3 mV  −11.0 / −10.8 mV  +2.4 / +8.7 mV
model droop              17.0 / 11.3 mV  38.4 / 33.0 mV    14.3 / 13.7 mV
transistor droop         15.2 / 11.5 mV  39.7 / 32.7 mV    14.9 / 16.7 mV
dead zone, divided node  6.7 / 6.9 mV    4.0 / 4.0 mV      10.1 / 9.6 mV
response margin          10.3 / 9.9 ns   9.6 / 14.2 ns     7.5 / 6.1 ns
=======================  ==============  ================  ==============

The tt run of the bench takes about 5 minutes of wall time on two cores,
most of it the two regulation runs. The ss_cold and ff_hot runs take about
2 minutes each.

Limits of the model
-------------------

The limit cycle of this loop holds the push for a whole number of periods
(three at the 0.6 V code and two at the 0.9 V code at tt, in the transistors
and in the model). Which cycle the loop settles on turns on the trips and
the latency to a few tenths of a millivolt and of a nanosecond, and one
period more or less moves the ripple by a third. The latency read from the
triangle moved by 0.3 ns at the 0.9 V code at tt between two triangle
designs, so the ±20 % agreement rests on these parameters being read
closely. At the 0.9 V code the model takes an occasional pull event that the
transistors do not, and reads the ripple 10 % high.

The model recovery at ss_cold and the 0.6 V code is 323 ns, because the
model's limit cycle at 2 mA reaches 30.5 mV below the code (28.6 mV in the
transistors), so no row is put on it. Over the long profiles at ss_cold
and the 0.6 V code the model lifts the output up to 33.2 mV above the code at
light load, takes it 31.0 mV below the code in the bursts, and leaves it
more than 30 mV from the code for 45 to 87 ns of each profile, and at ff_hot
and the 0.9 V code the bursts lift it 31.6 mV above the code for 2 ns
(``doc/model_profiles.rst``, commit 02f2679). The run of ed1fecc, with the
shorter triangle, gave 34 mV, 30.7 mV and 111 to 132 ns at ss_cold.

``signoff sim`` judges the row model_ripple, which holds at tt alone, at
every corner it is given, so a run at ss_cold or ff_hot reports it as not
measured and ends with exit status 1.
