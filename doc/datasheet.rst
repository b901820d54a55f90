cento-rail: digital push-pull linear regulator for IHP SG13G2
=============================================================

cento-rail holds a near-threshold core rail at 0.6, 0.7, 0.8 or 0.9 V from a
1.08 to 1.32 V supply, over 0 to 85 °C, with loads up to 2 mA. The loop has no
amplifier and no bias current. A delay-line detector compares the divided
output with a 0.5 V reference once per period of its own ring oscillator and
sets two bits, Q1 and Q2. Q1 switches binary-weighted push PMOS groups and Q2
switches a pull NMOS. With Q1 low and Q2 high both are off (HOLD). A serial
test register lets a production tester open the loop, force the push, drive
the detector from the ATEST pin and read the divided tap.

Every figure in this datasheet names the run that made it and whether it comes
from the schematic, the extracted layout or the model. The loop figures come
from the regulator's schematic with the extracted detector (capacitance only)
in place, which is the circuit that CI signs off.

Block diagram
-------------

::

                 VDD ──────────────┬──────────────────────────────┐
                                   │                              │
    PEN[3:0] ───────────► push groups and drivers ◄──── Q1 ───┐   │
                                   │                          │   │
    VOUT ◄─────────────────┬───────●───── pull and driver ◄── Q2 ─┤
    (1 nF cap_cmim)        │                                  │   │
    CODE[1:0] ──────► divider ── VTAP ──► testmux ── VCMP ──► detector
                     (rhigh, TG taps)      ▲     │               ▲
                               ATEST ──────┘     │     VREF ─────┘ (0.5 V, 10 kOhm)
                                                 │
    TCK TDI TEN TRST_N ──► test_ctrl ── LOOP_OPEN FORCE_PUSH TEST_IN TAP_OUT
                           TDO ◄── Q1 or Q2, synchronised

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - View
   * - detector
     - Reference line (a VREF-starved cell and inverters, closed as the ring
       oscillator), comparison line starved by VCMP, and a gap line with a
       heavier starved node. Two true single-phase flops sample the
       comparison edge on the reference tap (C1) into Q1 and on the gap tap
       (C2) into Q2.
     - drawn, 30.41 × 30.36 µm, extracted
   * - divider
     - 144 rhigh units (200 kOhm at tt) with transmission-gate taps at 80, 90,
       103 and 120 units, selected by CODE1 and CODE0
     - schematic
   * - testmux
     - VTAP to VCMP in normal mode, ATEST to VCMP with TEST_IN, VTAP to ATEST
       with TAP_OUT
     - schematic
   * - push
     - 15 PMOS units of 7.6 by 0.3 µm in groups of 8, 4, 2 and 1, enabled by
       PEN and switched by Q1
     - schematic
   * - pull
     - one NMOS, 2 µm wide in two fingers and 0.2 µm long, switched by Q2
     - schematic
   * - decap
     - 119 cap_cmim plates of 75 × 75 µm, 1.004 nF
     - schematic
   * - test_ctrl
     - serial test register in SystemVerilog
     - RTL in the regulator's benches, placed and routed by the stock flow

Operation
---------

Each rising edge of the ring launches the three lines together. The
comparison line is starved by VCMP and the reference and gap lines by VREF,
so the comparison edge moves against the C1 and C2 taps with VCMP. Below the
push trip, Q1 is high and the push groups that PEN enables are on. Between
the push trip and the trip plus the dead zone, Q1 is low and Q2 is high,
which is HOLD. Above that, Q2 falls and the pull turns on. The dead zone
follows I/gm of the starving device, because the C1 to C2 gap is a fixed
share of the starved delay. The output therefore settles in a limit cycle
around the push trip, whose height is set by the push charge per ring
period.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - supply and ground
   * - VOUT
     - output
     - 0.6 to 0.9 V, 0 to 2 mA
     - regulated rail, 1 nF on chip
   * - VREF
     - input
     - 0.5 V, source up to 10 kOhm
     - reference; the output follows it by the divider ratio
   * - CODE1, CODE0
     - input
     - logic levels of VDD
     - 00 0.6 V, 01 0.7 V, 10 0.8 V, 11 0.9 V
   * - PEN3 to PEN0
     - input
     - logic levels of VDD
     - push groups of 8, 4, 2 and 1 units, fixed per code as below
   * - ATEST
     - analog
     - 0 to VDD
     - test input to the detector (TEST_IN) or tap output (TAP_OUT); leave
       open in normal use
   * - TCK, TDI, TEN
     - input
     - logic levels of VDD, TCK up to 100 MHz
     - test clock, data and shift enable; hold low in normal use
   * - TRST_N
     - input
     - logic levels of VDD
     - test reset, active low; an on-chip pull-down of about 210 kOhm holds
       it low through the supply ramp and in normal use
   * - TDO
     - output
     - logic levels of VDD
     - shift data with TEN high, synchronised Q1 or Q2 with TEN low

Push enables per code
~~~~~~~~~~~~~~~~~~~~~

The push strength per code bounds the push charge per ring period, which sets
the ripple. PEN must be set as follows for each code.

.. list-table::
   :header-rows: 1

   * - Code
     - CODE1 CODE0
     - PEN3..PEN0
     - Push units
   * - 0.6 V
     - 00
     - 1000
     - 8
   * - 0.7 V
     - 01
     - 1001
     - 9
   * - 0.8 V
     - 10
     - 1010
     - 10
   * - 0.9 V
     - 11
     - 1110
     - 14

Test register
-------------

TRST_N low clears every register, which is normal mode. While TEN is high,
TDI is shifted into a five-bit register on each rising edge of TCK, LSB first.
The register is copied into the mode latch on the first rising edge of TCK
after TEN falls. A load therefore takes five TCK periods with TEN high and one
more edge with TEN low. A TEN pulse of more than five edges keeps the last five
bits shifted. Mode words in this datasheet are written with bit 4 on the
left, and TDI carries bit 0 first.

.. list-table::
   :header-rows: 1

   * - Bit
     - Name
     - Effect
   * - 0
     - LOOP_OPEN
     - push and pull held off unless FORCE_PUSH
   * - 1
     - FORCE_PUSH
     - push groups enabled by PEN held on
   * - 2
     - TEST_IN
     - ATEST drives VCMP and the divider is disconnected; the loop opens
   * - 3
     - TAP_OUT
     - VTAP drives ATEST and the loop opens; ignored while TEST_IN is set
   * - 4
     - READ_SEL
     - with TEN low, TDO shows Q2 instead of Q1

With TEN low, TDO carries Q1 or Q2 through a two-flop synchroniser clocked by
TCK, so a change of Q reaches TDO two rising edges later.

Trip point and dead zone through the test mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. Load 00100 (TEST_IN). ATEST now drives the detector and the loop is open.
2. Ramp ATEST upward through 0.5 V at less than 0.5 mV per TCK period while
   TCK runs. The push trip is ATEST where TDO falls, less two TCK periods of
   ramp.
3. Load 10100 (TEST_IN and READ_SEL) and ramp again at the same rate. Q2's
   trip is ATEST where TDO falls. The readout latency cancels between the two
   ramps, and their difference is the dead zone at VCMP.

The dead zone at the output is the figure at VCMP times the code voltage over
0.5 V.

Tap readout
~~~~~~~~~~~

Load 01000 (TAP_OUT) with ATEST released by the tester. The loop opens and
VTAP drives ATEST through the test mux. ATEST must be read 10 µs after the
load or later, so that 10 pF on the pin settle within 1 mV (rows
tap_out_error and tap_out_settle). The tap source resistance is about
50 kOhm at the 0.9 V code. The output is not regulated while TAP_OUT is set
and drifts down with the divider's current, and its peak stays under 1.0 V
(row tap_out_peak).

Timing
~~~~~~

The register is timed with a 10 ns TCK. TDI, TEN and TRST_N change on the
falling edge of TCK, and TDO is strobed on the next rising edge with 2 ns kept
for the pad and the tester. Q1 and Q2 are asynchronous to TCK and pass the
synchroniser. The mode lines are static between loads.

Electrical characteristics
--------------------------

Every row of the specification and every own row of the project is listed
below with its limit, its figure at each CI corner and its source. The
figures come from `.ci/run` on a clean clone of commit 369c00b, run with an
empty HOME and nothing beside the clone. It ended SIGNOFF PASS for the
detector and SIGNOFF OPEN for the regulator, whose model ripple row at tt and
the 0.9 V code is missed and listed, with every planted fault caught, in 24
min 13 s of wall time on 8 cores. A row with several points lists its figures in the
order of its points, and a stretch row binds nothing. The loop figures come
from the regulator's schematic with the extracted detector, the offset from
the extracted detector alone, the model rows from the Python model, the
logic rows from the RTL in Icarus and the flow rows from the routed test
register.

.. include:: datasheet_rows.rst

That run held the offset row at tt alone. The row is now held at tt, ss_cold
and ff_hot, where the extracted detector gives 3.79, 2.53 and 5.74 mV (``make
offset-corners`` on commit 4b8e7ba, 30 samples each). It is missed at ff_hot
and pending.

The droop and recovery figures are for a step at 0.6 µs, which falls at one
phase of the limit cycle. At ss_cold, steps at other phases can take the
output briefly more than 30 mV below the code, after which it returns within
the limit. With the step at 0.75 µs the output fell 33.1 mV below the 0.9 V
code and was back within 30 mV after 29 ns (schematic with the extracted
detector, ``signoff sim`` of a scratch copy of the load-step bench at ss_cold
on commit 7327f40).

Start-up settling is read up to 1 µs after the supply crosses 1.08 V, and no
row bounds the unloaded output after that. Without load the push then acts in
bursts. At ss_cold and the 0.9 V code the bursts of the next 0.8 µs lifted the
output 21.5 to 23.9 mV above the code (three runs with maximum steps of 0.5,
0.25 and 0.1 ns, ``signoff sim`` of a scratch copy of the start-up bench on
commit 7327f40). A push that stays on one ring period longer adds about 26 mV
there (3.0 mA for 9.6 ns into 1.1 nF, the push, ring period and decap at
ss_cold in ``crossings.rst``), so later bursts can lift the output more than
30 mV above the code.

Typical behaviour
~~~~~~~~~~~~~~~~~

The ring oscillator runs at 4.02 ns at tt, 9.61 ns at ss_cold and 2.78 ns at
ff_hot (regulation bench, every code). Under 2 mA the output swings in a limit
cycle between 14.1 and 20.4 mV below the code and 13.7 to 16.3 mV above it at
tt. These figures and the ripple rows are read over the regulation bench's
1 µs window. At tt and the 0.9 V code the push at times stays on for one ring
period longer, which widens the swing beyond the tabulated figure. With a
0.1 ns maximum step in place of 0.5 ns the same window reads 42.5 mV, from
20.5 mV below to 22.0 mV above the code (schematic with the extracted
detector, ``signoff sim`` of a scratch copy of the regulation bench at tt on
commit 7327f40). The lowest point is 29.1 mV below the 0.6 V code at ss_cold
and the highest 22.3 mV above the 0.9 V code at ff_hot, so both extremes stay
inside 30 mV, the lowest with less than 1 mV to spare.

Without load the push acts in bursts, one every 1.84 µs at tt, and the supply
current averaged over one such cycle is 41.2 µA (quiescent bench). The
detector alone draws 35.9 µA with VCMP at VREF on its block bench (extracted,
``signoff sim`` of blk_detector on commit 4b8e7ba), and the divider about
4.5 µA (0.9 V over its 200 kOhm).

The dead zone at the divided node is 7.2, 5.2 and 10.4 mV at tt, ss_cold and
ff_hot through the test mode. At the output of the 0.9 V code these are
13.0, 9.4 and 18.7 mV.

Open items
~~~~~~~~~~

Two binding rows are missed. The model's ripple at tt and the 0.9 V code
disagrees with the transistors by 26.5 % against 20 %, and the offset sigma
at ff_hot is 5.74 mV against 5 mV. Both stay open in the project's pending
list, with the design targets that bind nothing, each with its best figure:

.. list-table::
   :header-rows: 1

   * - Item
     - Best figure
     - Target
   * - model ripple against transistors, 0.9 V code (binding row)
     - +26.5 % at tt (+2.1 % at the 0.6 V code)
     - ±20 %
   * - offset sigma at every corner (binding row)
     - 5.74 mV extracted at ff_hot, with 3.79 and 2.53 mV at tt and ss_cold
       (30 samples each)
     - 5 mV
   * - quiescent current, stretch row
     - 41.2 µA at tt
     - 25 µA; the detector alone draws 35.9 µA
   * - ring period at ss_cold, design budget
     - 9.61 ns extracted
     - 8 ns; every loop row at ss_cold is met with it
   * - limit cycle at 2 mA, design target
     - 29.1 mV below the code at ss_cold
     - ±25 mV at every corner and code
   * - push charge quantum at ss_cold, design budget
     - about 34.7 to 37.2 pC
     - 28 pC

VREF sensitivity
~~~~~~~~~~~~~~~~

The output follows VREF through the divider, so a change of VREF moves VOUT
by the code voltage over 0.5 V: 1.2 mV per mV at the 0.6 V code, 1.4 at
0.7 V, 1.6 at 0.8 V and 1.8 at 0.9 V. These factors come from the tap
positions, whose ratio errors are below 0.14 % on the divider's schematic
(rows divider_ratio6 to divider_ratio9). They were not simulated with VREF
moved. The 10 kOhm source resistance of VREF settles the detector's kickback
alike on both starving gates, and its offset is part of the trip point.

Crossings
---------

The CI corners pair each process with one end of the supply and temperature
ranges. Each block's shortest testbench also runs at five other
combinations, outside CI, and is held to its block budget there
(``make crossings``, recorded in ``crossings.rst`` beside this datasheet,
run on commit 1a63c01 with the extracted detector).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices, VDD, temperature, passives
     - Result
   * - ss_low_hot
     - ss, 1.08 V, 85 °C, wcs
     - every block budget met, push 2.62 mA at the 0.9 V code; the loop
       rows hold there with the lowest output 24.8 mV under the code
   * - ff_high_cold
     - ff, 1.32 V, 0 °C, bcs
     - budgets met; start-up peak at the 0.9 V code without load 0.910 V
   * - ff_low_hot
     - ff, 1.08 V, 85 °C, bcs
     - budgets met
   * - tt_passives_bcs
     - tt, 1.20 V, 27 °C, bcs
     - budgets met
   * - tt_passives_wcs
     - tt, 1.20 V, 27 °C, wcs
     - budgets met

Noise
-----

No noise figure is given. ngspice has no periodic noise analysis and the loop
is clocked, so only a .noise estimate would be possible, and none has been
made.

Area
----

Area is reported and binds nothing.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - detector
     - 30.41 × 30.36 µm, 923 µm²
     - drawn by ``layout/detector.py``
   * - test_ctrl
     - 96.49 × 96.49 µm die, 1012 µm² of cells at 29 % of a 3456 µm² core
     - placed and routed by the stock flow in the CI run of 02f2679; the
       core is kept wide for the platform's power straps
   * - decap
     - at least 0.669 mm², the plate area of 119 plates of 75 × 75 µm,
       before spacing and wiring
     - estimate from the schematic, not drawn

The divider, the test mux, the push and the pull are not drawn, so their
area is not given.

.. image:: detector_layout.png
   :alt: drawn detector

.. image:: test_ctrl_layout.png
   :alt: routed test register

Curves
------

The plots are drawn by ``doc/plots.py`` (``make plots``) from fresh
``signoff sim`` runs of the load-step, start-up and dead-zone benches at the
three CI corners, on the configuration that CI signs off. The runs are
listed in ``plots_run.rst`` beside this datasheet (commit f37a01a, whose
circuits and benches are those of the CI run apart from the quiescent
bench, which none of the plots uses).

.. figure:: loadstep.png
   :alt: load step

   Output less the code on a load step from 0.2 to 2 mA in 1 ns at 600 ns,
   at the 0.6 and 0.9 V codes. The step falls at one phase of the limit
   cycle.

.. figure:: startup.png
   :alt: start-up

   Start-up at the 0.9 V code with 2 mA, the supply ramping in 1 µs.

.. figure:: deadzone.png
   :alt: dead-zone ramp through the test mode

   Dead-zone measurement through the test mode at the 0.9 V code. ATEST
   ramps at 0.4 mV per TCK period with TEST_IN loaded, and TDO falls at the
   push trip (Q1) and, after READ_SEL is loaded, at the pull trip (Q2).

Model
-----

The Python model in ``model/`` is the sampled loop of the regulator. Once
per ring period each flop decides from the output one measured latency
before its edge, and the push, hold and pull currents that the output stage
delivers against VOUT charge the output capacitance. Its parameters are
extracted at each corner by the ``model`` bench from block simulations of
the same netlists that CI simulates (ring period and latency, the two trips
through the real divider and test mux, the device currents against VOUT,
their edge delays, the output capacitance and the divider ratio). It also
applies the response-time constraints for overshoot and for undershoot with
linear and saturated pull (W.-C. Hsieh and W. Hwang, "All Digital Linear
Voltage Regulator for Super- to Near-Threshold Operation", Section II-B).
``model.rst`` beside this datasheet describes it.

The model is held to the transistors on one main figure, the ripple at the
typical corner, where it must read within ±20 % (row model_ripple). Its
figures at the other corners are printed beside the transistors' below.

.. include:: datasheet_model.rst

Over long load profiles (``make model-profiles`` on commit 02f2679,
recorded in ``model_profiles.rst`` beside this datasheet) the model keeps the
output within 30 mV of the code at tt. At ss_cold and the 0.6 V code it rises
to 33.2 mV above the code at light load and falls to 31.0 mV below it in load
bursts, and is more than 30 mV from the code for 45 to 87 ns of each profile.
At ff_hot and the 0.9 V code the bursts lift it to 31.6 mV above the code for
2 ns. These excursions bind no row, because the error row holds the mean and
the ripple row the peak-to-peak swing at 2 mA, but they are the design's
least margin.
