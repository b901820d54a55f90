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

Offset bench lost the trip at ss_cold
-------------------------------------

The offset bench ramped VCMP at a fixed 2 mV/ns and then searched a fine
window from 8 mV below to 2 mV above the coarse result. At ss_cold the ring
period is near 8 ns, so the coarse ramp moved about 17 mV a period and its
error did not fit the fine window. The bench now measures the ring period in
its first pass and sets every later ramp in steps per period. A pass reads the
trip up to about one step high and a quarter of a step low (30 samples at each
CI corner, the largest readings 1.14 and -0.26 steps), so the next window spans
two steps below and one above, ramped over 15 periods, until the step is
0.25 mV a period. A first version ended each run at the top of its ramp, and
in 14 of 30 samples of one sizing the last decision had not reached Q1 by
then. Every run now holds the ramp's top for two more periods. On the extracted
detector at ss_cold (period 8.8 ns) 9 of 30 samples stopped in the first pass,
because Q1 was checked from 11 ns, before the flops had been clocked twice.
The first flat part is now 30 ns and Q1 is checked only from the third sampling
edge, and all 30 samples then found the trip. A sample that finds no trip
prints an error and no figure.

On the sizes of commit c6da0be the new bench read every sample at every corner
(schematic, 30 samples): 4.86 mV at tt, 3.55 mV at ss_cold and 7.01 mV at
ff_hot. At tt the old and new benches agree sample by sample within 0.32 mV
and give the same sigma. The 3.96 mV quoted above was measured before the
starving PMOS and first inverter were split into two fingers, and the split
raised the schematic figure to 4.86 mV. Two samples at tt, one after the other, take
33 s with the old bench and sizes and 34 s with the new ones.

Offset at ff_hot
----------------

The offset sigma at ff_hot was 7.0 mV on the schematic, because the starved
delay gains fewer ps per mV of VCMP there (3.6 ps/mV against 10.5 ps/mV at
tt). Mismatch was switched on for one group of devices at a time by giving
every other device ``mm_ok=0``, the kit's switch for its mismatch draw, in a
scratch copy of the cell (30 samples each, schematic, commit c6da0be sizes).

.. list-table::
   :header-rows: 1

   * - Group
     - tt (mV)
     - ff_hot (mV)
   * - starving PMOS
     - 3.40
     - 4.24
   * - first inverters
     - 2.87
     - 4.64
   * - detector inverters
     - 1.01
     - 1.99
   * - flip-flops
     - 0.71
     - 1.22
   * - pull NMOS and trim load of the starved cell
     - 0.49
     - 0.94
   * - ring inverters
     - 0.17
     - not run
   * - all devices
     - 4.86
     - 7.01

The kit draws a width error of 4 nm for every device whatever its size, so
fingers 0.3 µm wide cost matching that area does not buy back. With the same
gate area, first inverters of 0.6 by 0.48 µm fingers gave 2.70 mV at ff_hot
against 4.54 mV for 0.3 by 0.96 µm (first inverters alone). A strong PMOS and a
weak NMOS in the first inverter move its threshold up the starved ramp, where
the ramp has gained more delay per mV, and leave the PMOS, with the kit's
smaller Vt spread, in charge of the threshold. The threshold must not climb
too far, because at ff_hot the starving PMOS has the most overdrive and leaves
saturation lowest on the ramp. In one trial sizing with a 0.3 by 0.15 µm PMOS
and a 0.3 by 1.44 µm NMOS, the first inverters gave 2.5 mV at ff_hot alone,
but switching only their mismatch off lowered the total from 5.26 to 3.51 mV.

The starving PMOS fingers are now 0.46 by 2.8 µm, within the VCMP capacitance
that the tap time constant allows, with the grounded-PMOS decoupling cut to
0.3 by 0.5 µm so that VCMP keeps about its old 2.7 µm² of gate. The first
inverter fingers are 0.36 by 0.18 µm (PMOS) and 0.3 by 0.96 µm (NMOS), and the
apertures on D1 and D2 are 1.4 µm. The first inverters now draw about 2.5 µA
more at tt and the starving PMOS slightly less (scratch copy of the cell with a
0 V source in each group's supply).

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit c6da0be sizes
     - Present sizes
   * - offset sigma, tt / ss_cold / ff_hot (30 samples)
     - 4.86 / 3.55 / 7.01 mV
     - 3.51 / 2.57 / 4.87 mV
   * - ring period, tt / ss_cold / ff_hot
     - 2.92 / 7.76 / 1.91 ns
     - 3.07 / 7.22 / 2.18 ns
   * - trip point, tt / ss_cold / ff_hot
     - -1.44 / -0.58 / +0.62 mV
     - -0.74 / -0.96 / +1.51 mV
   * - dead zone at VCMP, tt / ss_cold / ff_hot
     - 7.07 / 4.23 / 9.66 mV
     - 7.26 / 4.87 / 9.77 mV
   * - detector current at tt
     - 31.3 µA
     - 32.7 µA

The offsets are from ``signoff sim signoff/regulator.toml offset --schematic
--samples 30`` at each corner and the rest from the block bench blk_detector
with ``--schematic``, before the clock taps were widened.

With the clock taps of twice minimum width, the schematic gives 3.48, 2.53 and
4.70 mV at tt, ss_cold and ff_hot, and the extracted detector 3.79, 2.53 and
5.74 mV (``signoff sim signoff/detector.toml offset --samples 30`` with and
without ``--schematic``, the extracted figures from ``make offset-corners`` on
commit 4b8e7ba). The extracted netlist numbers its devices differently, so its
samples are another draw, and a 30-sample sigma has a standard error of about
13 %. First-inverter PMOS fingers of 0.5 µm in place of 0.36 µm gave 4.42 mV
at ff_hot and 3.40 mV at tt on the schematic (same seeds). That gain is about
half of what the offset row's 5 mV needs at ff_hot, for more gate on each
starved node, so it was not drawn.

Series resistor on VREF
-----------------------

The rhigh in series with VREF_IN was described as 38 kOhm but reads 45.7 kOhm
at tt (55.7 kOhm with the 10 kOhm pin). With the present sizes most of each
control node's capacitance is starving gate, and VREF_IN carries about twice
the gate of VCMP. The trip at ff_hot then depends little on the resistor
(block bench, schematic, VCMP source changed in a scratch copy):

.. list-table::
   :header-rows: 1

   * - rhigh length
     - trip, 50 kOhm source
     - trip, 30 kOhm source
   * - 14 µm (45.7 kOhm at tt)
     - +1.51 mV
     - +0.33 mV
   * - 9 µm
     - +1.72 mV
     - +0.60 mV
   * - 4 µm
     - +2.55 mV
     - +1.36 mV

The 14 µm resistor gives the smallest trip at the 0.9 V tap, where an offset
costs the output most, so it is kept and its comment now gives its real value.

Push current at ss, 1.08 V, 85 °C
---------------------------------

The push of 4.9 by 0.2 µm units gave 2.42 mA at the 0.9 V code at ss_low_hot
against its 2.6 mA budget. At that code the unit has only 0.18 V across it at
1.08 V and 0.42 V at ff_hot, so the current at ff_hot is 3.3 times the current
at ss_low_hot. Widening the unit to 5.4 µm gave 2.66 mA at ss_low_hot and 8.82
mA at ff_hot, and raised the top of the 2 mA limit cycle at ff_hot and the 0.9
V code from 28.1 to 29.3 mV above the code.

A longer unit narrows the spread between the two corners. With the unit width
fixed, the ratio of the 0.9 V code current at ff_hot to that at ss_low_hot is:

.. list-table::
   :header-rows: 1

   * - Length
     - 0.13 µm
     - 0.15 µm
     - 0.2 µm
     - 0.25 µm
     - 0.3 µm
     - 0.4 µm
     - 0.5 µm
   * - ff_hot over ss_low_hot
     - 3.91
     - 3.63
     - 3.32
     - 3.19
     - 3.11
     - 3.02
     - 2.98

The unit is now 7.6 by 0.3 µm, in two fingers. It gives 2.62 mA at ss_low_hot
and 8.13 mA at ff_hot (8.04 mA before). Its gate is 2.3 times larger, so the
drivers were widened about 3 times and the gating about 1.5 times, and the
enable stage about 1.5 times, which puts 3.3 fF on Q1 in place of 2.1 fF. From
the edge of the stage that drives Q1 to the gate of group 3, the turn-on and
turn-off delays are 0.53 and 0.60 ns at ss_cold (0.50 and 0.59 ns before) and
0.27 and 0.28 ns at ff_hot (0.25 and 0.27 ns before). A 0.4 µm unit would take
about 3 % less at ff_hot for 1.7 times the gate again.

Block figures come from ``signoff sim benches/crossings.toml blk_push`` at each
corner, and the delays from a scratch copy of that testbench that also probes
the enable and gating nodes. The loop figures of the three widths are in the
next section.

Limit cycle at ss_cold and ff_hot
---------------------------------

The limit cycle under 2 mA is designed to stay within ±25 mV of the code,
inside the 27 mV swing of the error budget. With the extracted detector the
lowest output at ss_cold lies 24.4 to 28.0 mV below the code, and the highest
at ff_hot and the 0.9 V code 27.2 mV above it. Both come from the detector's
timing, and the output stage moves them by less than the scatter from one
limit-cycle pattern to the next.

At ss_cold the detector samples the output 5.4 to 6.5 ns before its Q1 edge,
more than half of the 8.7 ns ring period. When a decision switches the push
off, the output has gone on rising at (I_push − I_load)/C through that delay,
and the next decision still finds it above the trip. The push therefore stays
off for two ring periods and the output falls about 2·I_load·T_osc/C, 35 mV,
from the top of the cycle. The model bench shows the same pattern, two periods
off and three to five on, with the 4.9 and the 7.6 µm unit (2.6 to 3.0 mA at
ss_cold).

At ff_hot the top of the cycle is the trip plus (I_push − I_load)·(T_osc +
latency + turn-off delay)/C. Each percent of push current moves it by about
0.36 mV at the 0.9 V code, and the turn-off delay by 0.6 mV per 0.1 ns.

.. list-table:: Lowest output at ss_cold and highest at ff_hot, mV from the code, 2 mA
   :header-rows: 1

   * - Push unit
     - Detector
     - ss_cold, 0.6 / 0.7 / 0.8 / 0.9 V
     - ff_hot, 0.6 / 0.7 / 0.8 / 0.9 V
   * - 4.9 by 0.2 µm
     - extracted
     - −27.7 / −28.4 / −28.6 / −27.4
     - +16.0 / +18.9 / +20.3 / +28.1
   * - 5.4 by 0.2 µm
     - extracted
     - −28.6 / −26.2 / −28.7 / −25.3
     - not run / not run / +22.0 / +29.3
   * - 7.6 by 0.3 µm
     - extracted
     - −24.4 / −28.0 / −27.4 / −27.0
     - +17.1 / +16.7 / +21.9 / +27.2
   * - 4.9 by 0.2 µm
     - schematic
     - −24.6 / stopped / −25.4 / −24.8
     - stopped at every code
   * - 7.6 by 0.3 µm
     - schematic
     - −22.1 / stopped / −23.2 / −21.1
     - stopped at 0.8 and 0.9 V, 0.6 and 0.7 V not run
   * - 7.6 by 0.3 µm
     - redrawn, extracted
     - −29.1 / −25.7 / −26.9 / −27.6
     - +11.0 / +12.6 / +16.7 / +22.3
   * - 7.6 by 0.3 µm
     - redrawn, slow inverters 0.3 µm long, extracted
     - −26.7 / −24.8 / −25.4 / stopped
     - not run / not run / not run / +19.9

Each figure is the ``low_mv`` or ``high_mv`` of ``signoff sim
signoff/regulator.toml regulation`` at that corner, with ``--schematic`` in the
schematic rows. The stopped runs are described below. With the 7.6 µm unit the
tt cycle lies between 15.7 mV below and 13.3 mV above the code.

The redrawn detector (commit 4b8e7ba) meets the target at ff_hot, where its
trip sits near VREF, but its ring period at ss_cold is 9.61 ns against 8.71 ns
for the first drawing, and the lowest output there lies 25.7 to 29.1 mV below
the code. Slow inverters of 0.3 µm in place of 0.6 µm (a scratch copy, drawn
and extracted) shortened the period to 8.98 ns and raised the lowest output by
0.6 to 2.4 mV, for 1.1 µA more at tt (block bench, lengths changed in the
extracted netlist), but the run at the 0.9 V code stopped
with "timestep too small" on node pen3 at 0.47 µs. They were not kept. Each
figure of the last two rows is from ``signoff sim signoff/regulator.toml
regulation --corner ss_cold,ff_hot``.

The model bench (``signoff sim signoff/regulator.toml model``) reads the ring
period, latency and trips of each detector through the real divider and test
mux. Its loop, run with the trips and the period moved, gives the sensitivities
below for the 7.6 µm unit. The latency is scaled with the period, because most
of it is the starved ramp.

.. list-table:: Model sensitivities, 7.6 µm unit
   :header-rows: 1

   * - Figure
     - Trip at VCMP, per +1 mV
     - Ring period, per +10 %
   * - lowest output, ss_cold, 0.6 / 0.9 V code
     - +1.1 / +1.4 mV
     - −2.5 / −2.7 mV
   * - highest output, ff_hot, 0.6 / 0.9 V code
     - +1.2 / +1.7 mV
     - +1.8 / +2.0 mV

The loop trips that the model reads differ little between the two detectors
(−0.9 mV extracted against −0.6 mV on the schematic at VCMP, ss_cold, and +1.4
against −0.4 mV at ff_hot and the 0.9 V code), while the ring period differs by
12 to 19 % (8.71 against 7.76 ns at ss_cold, 2.28 against 1.91 ns at ff_hot).
The trip of the detector alone with a static VCMP (``blk_detector``) moves more
at ff_hot, +5.0 mV extracted against +0.6 mV on the schematic, and −0.3 against
−0.6 mV at ss_cold, so that figure alone does not predict the loop. With the
schematic detector the model gives a lowest output of 23.3 and 24.6 mV below
the code at ss_cold (0.6 and 0.9 V codes) and a highest of 12.0 and 18.9 mV
above it at ff_hot. A redrawn detector that comes near the schematic's period
would meet both targets with this output stage. Each mV at VCMP is 1.2 to 1.8
mV at the output.

A weaker pull helps only where it acts in the cycle. In the model at ss_cold,
three quarters of today's pull raises the lowest output at the 0.6 V code by
about 2 mV and leaves the 0.9 V code, where the pull stays off, unchanged. The
pull has 0.38 mA at ss_low_hot against its 0.3 mA budget, so it was left as it
is.

Charge quantum
--------------

The plan's quantum I_push·T_R takes T_R as the ring period plus the flop's
clock to Q, the push turn-on and the tap's time constant. At ss_cold that is
8.65 + 0.47 + 0.65 + 1.1 to 1.4 ns, about 10.9 to 11.1 ns, so the 4.9 µm unit
already gave 28.2 to 30.0 pC against 28 pC, and the 7.6 µm unit gives 31.9 to
34.1 pC. At tt T_R is about 4.35 ns and the quantum 19.5 to 24.0 pC, and at
ff_hot about 2.8 ns and 17.1 to 22.9 pC. The clock to Q comes from the model
bench's detector run, the turn-on from its output-stage run, and the tap's time
constant from ``blk_divider``. A push with 2.6 mA at ss_low_hot has at least
2.9 mA at ss_cold at any length tried, so both budgets hold only if T_R at
ss_cold falls to about 9.6 ns, which needs the ring period near its 8 ns
budget. The ripple at ss_cold is 31.4 to 38.4 mV against the 100 mV limit.

Regulation runs stopped with the schematic detector
---------------------------------------------------

With ``--schematic`` the regulation bench stopped with "timestep too small"
at ss_cold and the 0.7 V code (node vref) for both push units, and at ff_hot
on every code with the 4.9 µm unit (nodes vref, pen2 and code1) and on the
0.8 and 0.9 V codes with the 7.6 µm unit. The 7.6 µm unit also stopped once
with the extracted detector, at ff, 1.08 V, 85 °C and the 0.9 V code (node
code1, 0.41 µs), where the 4.9 µm unit and a 7.7 µm unit ran. These stops
follow no one block and are not mended. The case of the light-load stop in
the design review stands for them.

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

On the redrawn cell, with the coupling of the next section removed, the trip
still read +3.9, +1.2 and +8.6 mV at tt, ss_cold and ff_hot (extracted). In the
extracted netlist at ff_hot, leaving out the flops' inner wiring brought it to
+4.9 mV and leaving out the C and D wiring to +4.6 mV. Wider apertures of 2.2
and 2.6 µm on D1 and D2 gave +6.1 and +5.1 mV at ff_hot for 1.1 to 1.9 µA more
at ff_hot. Clock taps of twice minimum width gave +1.0 mV there and were kept,
because a sharp clock edge leaves the clock pin's load little to act on. On the
schematic they move the trip from −0.74, −0.96 and +1.51 mV to −1.45, −1.42
and −0.86 mV at tt, ss_cold and ff_hot, and cost 0.8 µA at tt. The extracted
trip is now −0.11, −0.26 and +1.05 mV (block bench blk_detector on commit
4b8e7ba, extracted).

Starved nodes coupled to the launch edge
----------------------------------------

The first drawing of the new sizes read an extracted trip of +7.4, +3.2 and
+13.1 mV at tt, ss_cold and ff_hot and a dead zone of 1.3 mV at tt, against
the 3 mV of its row. Each starved node ramps at about 2 µA into 4 fF, so a rail
to rail edge on a net beside it moves its timing by about 0.4 mV at VCMP for
each 0.01 fF of coupling that the other lines do not see. LAUNCH coupled 158 aF
to REF_SLOW, 89 aF to GAP_SLOW and 26 aF to CMP_SLOW where it reached the
lowest SLOW line. In a trial drawing with the SLOW lines 0.8 µm apart, which
read +6.6 and +11.8 mV at tt and ff_hot, leaving only those three capacitors
out of the extracted netlist moved the trip to −0.3 and +2.7 mV. The SLOW lines also ran 0.43 µm apart and coupled 2.1 fF to each other.
The gap line, which ramps just behind the other two, was pulled along by them,
and this ate most of the dead zone.

Each pull's gate is now contacted above the pull, on the LAUNCH line, so LAUNCH
crosses the three live SLOW links alike (79, 78 and 82 aF). The SLOW lines run
1.2 µm apart between two VSS shields 2.0 µm away. Shields between the lines
themselves raised each line to 3.8 to 5.8 fF and were dropped.

The device capacitance on a starved node is only about 1.1 fF, so the 2.9 fF of
SLOW wire dilutes the gap load's share about fourfold. The gap line therefore
runs 3.7 µm past each end of the other two, about 0.45 fF more of the same kind
of wire, which keeps the dead zone a fixed fraction of the starved delay. The
extracted dead zone is 6.60, 4.38 and 9.95 mV at tt, ss_cold and ff_hot
(block bench blk_detector on commit 4b8e7ba, extracted). The SLOW wires carry
2.90, 2.91 and 3.55 fF (reference, comparison, gap), MID 4.48, 4.53 and 4.13
fF, C1, D1, C2 and D2 2.19, 2.10, 2.21 and 2.12 fF and LAUNCH 5.55 fF.

Dead-zone readout missed the push trip at ff_hot
------------------------------------------------

With the redrawn detector the dead-zone bench at ff_hot stopped with "Q1 not
read before the second load". Its first ramp began 3.5 mV below VREF, which
had cleared the push trip while the trip at ff_hot lay above VREF. With the
test mode set, the push trip at ff_hot now lies 4.2 mV below VREF at VCMP
(VCMP probed at the Q1 edge), so Q1 was low as soon as TEST_IN was latched
(the CI run of commit c7e783b). The first ramp now begins 7.5 mV below
VREF at the same 0.4 mV per TCK period and runs 80 ns longer, and the second
load follows 80 ns later. The bench then reads a dead zone of 7.21, 5.20 and
10.37 mV at tt, ss_cold and ff_hot, within 0.06 to 0.82 mV of the direct
probe (``signoff sim signoff/regulator.toml deadzone``).
