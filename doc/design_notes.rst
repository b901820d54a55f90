Design notes
============

Failures met while the first cut was brought up, each with its cause and fix.
All figures are from the schematic.

Starved cell with charge sharing
--------------------------------

The first starved cell put the starving PMOS between VDD and the switching
PMOS. The node between them sat at VDD while the output was low and shared its
charge with the output at every rising edge, so a third of the swing did not
depend on the control voltage. The trip point moved 36 mV above VREF at ff_hot.
The starving PMOS now drives the output directly and is always on, and the
NMOS overrides it while the input is high. This costs about 1.5 µA a line at tt
and gives 4.4 ps/mV of delay sensitivity at tt.

Kickback through unequal source resistance
------------------------------------------

Each starving gate is kicked by its drain swing. VREF came through 10 kOhm and
VCMP through the 50 kOhm tap, so the two kicks settled differently and the trip
point moved 14 mV at ff_hot. A 38 kOhm rhigh now sits in series with VREF
inside the detector, which brings both sources near the 0.9 V tap. With the
final 20 fF decoupling, the trip point at ff_hot is +0.1 mV from a 50 kOhm
source and −2.8 mV from a 30 kOhm source, near the 0.6 V tap (scratch runs of
the block bench, not in CI).

Unequal fan-out of the detector taps
------------------------------------

C1 first drove a long-channel ring inverter while D0 drove two flop inputs, and
D0 led C1 by 40 to 80 ps at VREF. Every tap of the three lines now drives the
same pair of minimum inverters, and each flop input carries the same gate
load, with an extra gate on D1 and D2 for the flops' sampling aperture.

Offset from the first inverter
------------------------------

The first 30-sample mismatch run gave an offset sigma of 10.15 mV at tt. With
mismatch switched on one group of devices at a time, the first inverter after
each starved node gave 7.3 mV alone, because its threshold reads the slow
starved ramp, and the starving PMOS gave 3.1 mV. The first inverter now has
0.5 by 0.4 µm devices in place of the extra load on the starved node, the
starving PMOS is 0.5 by 1.5 µm, the pull-down of the starved cell is
0.3 by 0.2 µm, and the last ring stage is a fast inverter so the launch edge
is sharp. Sigma was then 4.76 mV from 30 samples, within the 5 mV limit but
above the 4.1 mV design target.

Both contributors were then scaled up by 1.44 in area at the same aspect
ratio: the starving PMOS to 0.6 by 1.8 µm and the first inverter to 0.6 by
0.48 µm. Sigma fell to 3.97 mV. The larger starved node lengthened the ring
from 3.33 to 3.83 ns at tt and from 7.38 to 8.77 ns at ss_cold, and the fixed
gap load became a smaller share of it, so the dead zone at ss_cold fell to
3.4 mV. The slow ring inverters were shortened from 1 to 0.6 µm and the gap
load widened from 0.22 to 0.28 µm. The ring period is now 3.08, 7.86 and
2.02 ns and the dead zone 6.98, 4.29 and 9.42 mV at tt, ss_cold and ff_hot,
and the offset sigma 3.96 mV. The detector draws 29.7 µA at tt against
27.5 µA before (block bench blk_detector and the offset bench, schematic,
signoff sim at each corner).

Trough at the 0.6 V code at ss_cold
-----------------------------------

With 60 fF of grounded-PMOS decoupling on each control gate, the tap's time
constant at ss_cold (two transmission gates of about 31 kOhm each in series
with the tap) added about 5 ns to the loop latency. Under 2 mA the output fell
to 30.7 mV below the 0.6 V code, so the output never stayed within 30 mV after
a load step (recovery 258 ns). The decoupling is now 20 fF on each gate. The
trough is 19.5 mV below the code and recovery is immediate (regulation and
loadstep benches, ss_cold, 0.6 V code).

Tap time constant
-----------------

The larger starving devices slowed the ring to 7.4 ns at ss_cold, and with the
tap's time constant of about 7 ns at the 0.9 V code the output fell to
32.2 mV below the code under 2 mA. A load step then took 387 ns to stay within
30 mV. Each tap node now has a cap_cmim plate to VOUT (180, 90, 60 and 45 fF
for the 0.6 to 0.9 V taps) that matches its lower capacitance to the string
ratio, so the tap follows a step at VOUT within about 0.1 ns at tt (block bench
blk_divider). The trough at ss_cold is 23.4 mV below the 0.9 V code, the
load step recovers at once, and the ripple at tt fell from 42 to 21 mV at the
0.9 V code.

Initial condition of the decap
------------------------------

``.ic v(vout)`` did not reach the charge of the decap under ``uic``, because
cap_cmim keeps its capacitance behind a 55 mOhm series resistor. The output
started from 0 V, and at ss_cold the 0.6 V code was still rising at the start
of the measured window (error −26 mV, ripple 179 mV). The benches now include
an ``.ic`` line for every plate, generated from the decap netlist by
``benches/include/decap_ic.py``.

Push table placeholder
----------------------

A placeholder table gave the 0.6 V code three push units, about 1 mA, less
than the 2 mA load, and the output collapsed. The fixed table gives 8, 9, 10
and 14 units for the 0.6, 0.7, 0.8 and 0.9 V codes.

Time step too small
-------------------

Some runs stopped with "timestep too small" at high-impedance nodes (VREF,
VCMP, the code pins) around the end of the supply ramp. The [spice] options
add ``rshunt=1e12`` (1 pA at 1 V), the loop benches cap the step at 0.5 ns,
and a tied pin's resistor to the other rail is 10 MOhm rather than 1 TOhm.

Register clocked twice by a slow edge
-------------------------------------

In the complete regulator at ss_cold the dead-zone bench lost TEST_IN during
its ATEST ramps, and the tap_out bench never saw TAP_OUT set. The adc_bridge
into the test register had in_low at 0.45·VDD and in_high at 0.55·VDD, so every
TCK edge passed through the unknown state, and Icarus takes both 0 to X and
X to 1 as a posedge. With the slow edges of ss_cold the two rises came about
10 ps apart and the register shifted twice per edge (mode 00001 loaded in
place of 00100). Each bridge now has one threshold at VDD/2.

Pins of a few picoseconds
-------------------------

The regulation run at ff_hot and the 0.6 V code stopped with "timestep too
small" at 1.36 µs on node code1, and a ss_cold run of the loop stopped on pen0.
A pin tied through 1 kOhm into a few fF of gate is a node with a time constant
near 1 ps. Every pin that a bench drives now carries 1 pF of pad and tester
capacitance (ATEST keeps 10 pF) in the shared pin fragments, and the test
register's outputs, which are nets of the macro rather than pins, are tied
straight to VSS in the benches that run regulator_core alone. The ff_hot run
at the 0.6 V code then completed with an error of +2.6 mV and a ripple of
25.0 mV (signoff sim of the regulation bench).

Unloaded start-up past the next pushes
--------------------------------------

An unloaded output rests between the code and the code plus about 1.8 times
the dead zone, and the second review asked whether it stays within 30 mV of
the code once the pull has dumped the push surplus. One run of the
startup_unloaded bench at ff_hot with the 0.9 V code and no load (signoff sim
on commit ccebf78, extracted detector, outside CI) settled at once and pushed
at 1.29 µs and again 0.50 µs later. After settling the output stayed between
2.4 and 6.6 mV above the code. The highest output of the whole run was
14.3 mV above the code. An earlier run with the smaller schematic detector
gave 0.2 mV below to 7.4 mV above the code after settling.

Quiescent bench with one netlist
--------------------------------

The quiescent bench repeated regulator_core inline to sense the detector's
supply apart, so a change to the cell did not reach the row. It now
instantiates regulator_core, and the detector's share is read from its block
bench with VCMP held at VREF (34.1 µA at tt extracted, 29.8 µA on the
schematic, signoff sim on commit ccebf78). The bench sets only
the ring's own node before the run, because the flip-flop's inner nodes do
not keep their names through extraction, and LOOP_OPEN is held high for the
first 40 ns while the flip-flops settle.

Quiescent run stopped with the extracted detector
-------------------------------------------------

The first CI run with the extracted detector in place (commit e7d7245) gave no
quiescent figure, because ngspice stopped with "timestep too small" at 82 ns.
The same deck had completed on the schematic detector. With the step capped
at 0.3 ns instead of 0.4 ns the run completes (36.6 µA at tt, signoff sim),
and a 1 kOhm source on LOOP_OPEN also let it complete (41.4 µA). The two
figures differ because each run measures a different push cycle. With the
extracted detector one push event follows the last after only 0.11 to
0.20 µs, against 1.97 µs with the earlier, smaller schematic detector. The
bench is also still fragile. With the schematic detector of the present sizes
and the 0.3 ns cap it stopped with "timestep too small" at 736 ns (node vref,
signoff sim on commit ccebf78 with ``--schematic``). The stops and resumes of
the event search may be what leaves ngspice with such short steps, and a run
over a fixed window with the events found afterwards is the next thing to
try. The cause is not found yet, and the case stands in the pending list.

Quiescent cycle was an artefact of the event search
---------------------------------------------------

The quiescent bench found its push events by stopping the transient at each
crossing of Q1 and resuming it. With the extracted detector it reported events
0.11 to 0.20 µs apart and 36.6 µA at tt. One plain run of 4.5 µs at tt, with
Q1 and VOUT written out (signoff sim on commit 3ae4320 with a scratch copy of
the deck), showed the real pattern. The pushes come in bursts of about 0.4 µs
whose pushes are 0.15 to 0.25 µs apart, and the bursts come about 2.4 µs
apart. The stop-and-resume search had measured from one push of a burst to the
next, and one such run had also stopped with "timestep too small".

The bench now runs one fixed window of 4.5 µs and finds the events afterwards.
An event is the first rise of Q1 after it has stayed low for 0.5 µs, so the
current is averaged from the start of one burst to the start of the next. It
reads 43.3 µA over a cycle of 2.43 µs at tt (signoff sim, extracted detector),
against the 50 µA limit. The run takes about 8 minutes. A first try of the
window search gave no events, because ngspice read ``(now gt 1n)`` inside an
``if`` as one vector name, ``nowgt1n``. Each condition is now computed with
``let`` first.

Planted gap load against the model bench
----------------------------------------

The first planted gap load was 0.84 µm wide. The block bench of the detector
read a 20.1 mV dead zone at tt and found no Q2 trip in its ramp at ss_cold
and ff_hot (signoff sim, extracted). The model bench's triangle then reached
only 18 mV above VREF, and the planted detector stopped it at ss_cold and
ff_hot with a decision still pending (signoff sim on commit a8635af with the
patch applied).

The triangle now reaches 40 mV above VREF, twice the dead-zone row. In the
first CI run with it (commit a063392) the 0.84 µm load read 28.0 mV at
ff_hot, but ss_cold still stopped with a decision pending and the tt
regulation run at the 0.6 V code stopped with "timestep too small" at node
code1. The fault check counted an error of the row, not a fail, and the run
ended SIGNOFF FAIL on the faults check. A 0.70 µm load read 9.0 and 22.4 to
23.4 mV at ss_cold and ff_hot but stopped the tt regulation run at the 0.9 V
code in the same way. A 0.76 µm load ran at every corner and read 17.2, 9.3
and 26.0 mV at tt, ss_cold and ff_hot (signoff sim on commit a063392 with the
patch applied), so that is the planted width. The design itself reads 6.5,
4.0 and 10.0 mV.

Trip shift from the flop wiring
-------------------------------

The first interdigitated drawing ran the C and D nets on Metal2 trunks of one
length through the flops' channel. Each C trunk lay beside the flop's inner
node Y, and the D2 trunk ran beside the C2 trunk for 3.6 µm. The trip read
+5.6, +1.9 and +13.4 mV at tt, ss_cold and ff_hot (block bench blk_detector,
extracted), against −1.4, −0.6 and +0.6 mV on the schematic. In scratch runs
of the same bench at ff_hot with the extracted wire capacitances added to the
schematic, 1.5 fF more on C1 and C2 moved the trip by +6.8 mV, and 1.5 fF more
on D1 and D2 by −3.9 mV. The clock pin is therefore about 1.7 times as
sensitive to load as the data pin, and equal C and D wiring does not cancel.

The C trunks now run on the upper level of the channel, away from Y. Every
C and D net jogs sideways by the same length on Metal4, flop1's to the left
and flop2's to the right, so both flops get the same wiring, and the D loads
end each D trunk where the C trunk ends. C1 and C2 carry 2.39 and 2.42 fF, D1
and D2 2.28 and 2.31 fF, and the trip is +3.7, +1.2 and +9.0 mV at tt,
ss_cold and ff_hot (extracted). The ff_hot figure is still far from the
schematic's. A 2.8 µm aperture device on D1 and D2 in place of 1.6 µm brought
it to +5.4 mV and the schematic to −4.3 mV (scratch runs), so the remaining
shift needs less wire on the C nets, for example tap inverters beside the
flops, rather than a larger data load alone.
