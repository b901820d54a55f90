Design review
=============

The plan of the regulator was reviewed before design work, by reviewers who had
only the specification and the plan, and a second review of the plan followed.
Each finding is listed with its failing case, its severity, the fix taken and
the bench, row or run that covers it. Figures are from the schematic; the run
that made each is named in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - R1
     - high
     - The starving PMOS has only VDD − 0.5 V of gate drive, so a ring sized at
       tt runs five to six times slower at ss_cold and ripple, droop and error
       fail there.
     - The detector was sized at ss_cold first. The ring delay is split between
       the starved cell and long-channel inverters, so the period is 7.4 ns at
       ss_cold, 3.3 ns at tt and 2.4 ns at ff_hot (block bench).
     - ``period_ns`` of the regulation bench at every corner; rows error,
       ripple, droop at ss_cold
   * - R2
     - high
     - A C1 to C2 gap of plain inverters spreads the dead zone about 50:1 over
       the corners.
     - The gap is the difference of two starved cells gated by VREF, one with
       an extra drain on its starved node, so the dead zone follows I/gm of the
       starving device (4.3, 7.0 and 10.1 mV at ss_cold, tt and ff_hot on the
       block bench).
     - row deadzone at every corner; block bench blk_detector
   * - R3
     - high
     - With the dead zone centred on the code, HOLD lets the output under load
       fall a further I_load·T_R/C, so the trough leaves the 30 mV band at
       ss_cold.
     - The push trips at the code (trip point within 1.2 mV of VREF on the
       block bench) and the dead zone lies above it. The regulation bench prints the
       lowest and highest output.
     - rows recovery, startup_settle and error at every corner; ``low_mv`` and
       ``high_mv`` of the regulation bench
   * - R4
     - high
     - Kit flip-flops and wide cells switch 130 to 230 fJ a period and the
       quiescent current exceeds 50 µA.
     - Own true single-phase flops and minimum inverters. The block bench
       measures the detector's own current.
     - row quiescent, with ``idet_ua`` printed
   * - R5
     - high
     - Supply current over a short window counts the pull's surplus dump once
       per window, not once per no-load cycle.
     - The quiescent figure is the plain mean supply current from one push
       event to the next, and the bench fails with fewer than two events.
     - quiescent bench
   * - R6
     - medium
     - At the 0.6 V code the push is saturated and strong at every corner, so
       ripple can pass 100 mV.
     - The push table gives the 0.6 V code eight units and the 0.9 V code
       fourteen, the same at every corner.
     - row ripple at the 0.6 V code, every corner
   * - R7
     - medium
     - Kit flip-flops, bridges in every bench and fine time steps push CI far
       past 30 minutes.
     - Loop benches use regulator_core with the control lines tied low through
       1 kOhm, own flops, a 1 ns print step and saved nodes only. Each bench's
       CPU time at tt is recorded in the README.
     - CI wall time in the README
   * - R8
     - medium
     - Sigma from 30 samples scatters about 13 %, so a design at exactly 5 mV
       fails about half the seed sets.
     - Each starving PMOS is a separate 0.5 by 1.5 µm device (0.75 µm²), and
       the first inverter of each line has 0.2 µm² devices, because its
       threshold reads the slow starved ramp. Sigma is 4.76 mV from 30
       samples at tt, above the 4.1 mV design target.
     - row offset_sigma
   * - R9
     - medium
     - The ring is slow during the supply ramp, so the first decision after the
       output reaches the code can come late and the peak can pass 1.0 V.
     - The start-up peak is checked at every corner and code with and without
       load. The limiter of the plan is not built, because the peak stays well
       below 0.97 V (see the second review, case 4).
     - row startup_peak; crossing runs still open
   * - R10
     - low
     - cap_cmim tops out at 8.44 pF and has no ``m``.
     - 119 repeated 75 by 75 µm instances in seven rows, no ``m=``; the block
       bench reads 1005.5 pF at tt.
     - cells/decap.sp; block bench blk_decap
   * - R11
     - low
     - A string of identical units needs at least 83 units to hold every tap
       ratio within 0.5 %.
     - 144 identical rhigh units with taps at 80, 90, 103 and 120 units. The
       worst ratio error is 0.139 % at the 0.7 V code.
     - rows divider_ratio6 to divider_ratio9 on block bench blk_divider at
       every corner, with the fault divider_swapped_selects

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - high
     - Setting TAP_OUT alone leaves the loop closed while 10 pF of tester
       capacitance loads the feedback tap, so the push drives VOUT towards VDD.
     - The test register opens the loop whenever TAP_OUT is set, and the tester
       forces VOUT for this reading.
     - row tap_out_peak (tap_out bench, complete regulator, 10 pF on
       ATEST, tt), 0.904 V with the loop held open under TAP_OUT
   * - S2
     - medium
     - An unloaded output rests up to the code plus 1.8 times the dead zone
       plus offset and divider error, which passes 30 mV if the ff_hot dead
       zone exceeds 11.4 mV.
     - The dead zone is 10.1 mV at ff_hot and 4.3 mV at ss_cold (block
       bench), the trip point sits within 1.2 mV of VREF and the divider
       error is under 1 mV, so an unloaded output rests at most about 20 mV
       above the code. An unloaded start-up run past the next push is not in CI.
     - rows deadzone and startup_settle; quiescent bench runs past two pushes
   * - S3
     - high
     - With no power-on reset, a TRST_N tied high lets the mode latch wake with
       FORCE_PUSH set, and VOUT follows VDD.
     - TRST_N must be held low through the supply ramp and in normal use. The
       pin has an on-chip pull-down of about 210 kOhm.
     - rows reset_startup_peak and reset_startup_mode (startup_reset
       bench, complete regulator with its pins tied, tt)
   * - S4
     - medium
     - The plan's fallback limits the push to its smallest group until the
       first HOLD, which never comes with a 2 mA load at ss_cold.
     - No limiter is built, because the start-up peak stays below 0.97 V. Any
       later limiter must release after a fixed count of ring periods and be
       checked with 2 mA at ss_cold.
     - row startup_settle at ss_cold with 2 mA (251 ns at the 0.6 V code);
       the rule stands in the pending list as startup_limiter

Review of the whole regulator
-----------------------------

The first landing of the whole regulator was read as a designer would, every
cell, bench and the test register, with scratch runs of its benches at single
corners. Each case below was run, not only read.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - T1
     - high
     - The adc_bridge into the test register had in_low at 0.45·VDD and
       in_high at 0.55·VDD, so every TCK edge passed through X, and Icarus
       takes 0 to X and X to 1 as two posedges. At ss_cold the dead-zone bench
       loaded 00001 in place of 00100 (TEST_IN lost), and the tap_out bench
       never saw TAP_OUT set.
     - Each bridge has one threshold at VDD/2.
     - rows deadzone and deadzone_agreement at every corner; row tap_out_peak
   * - T2
     - high
     - A pin tied through 1 kOhm into a few fF of gate is a 1 ps node.
       ngspice stopped with "timestep too small" at ff_hot on the 0.6 V code
       (code1, 1.36 µs) and in a ss_cold run on pen0.
     - Every pin a bench drives carries 1 pF of pad and tester capacitance
       (ATEST 10 pF) in the shared pin fragments. The test register's outputs
       are tied straight to VSS in the regulator_core benches, because they
       are nets of the macro and not pins.
     - rows error and ripple with every point at three corners
   * - T3
     - high
     - The offset sigma was 4.76 mV against 5 mV, and the extracted detector's
       samples are a new draw with about 13 % scatter.
     - The starving PMOS (0.6 by 1.8 µm) and the first inverter (0.6 by
       0.48 µm) were scaled up 1.44 times in area, so the schematic reads
       3.96 mV, under the 4.1 mV design target. The slow ring inverters were
       shortened to keep the ss_cold period and the gap load widened to keep
       the dead zone. The detector draws 2.2 µA more at tt. The extracted
       detector reads 4.74 mV from the 30 samples of CI and 4.48 mV from 300,
       above the design target, which stays listed.
     - rows offset_sigma and offset_sigma_extracted
   * - T4
     - medium
     - CI took 31 min 24 s against the 30-minute aim, set by the longest runs
       (tap_out 867 s, the dead-zone bench 433 s of CPU at tt).
     - The tap_out bench starts with the output at its code, sets TAP_OUT at
       125 ns and ends at 340 ns. The dead-zone ramps run at 0.4 mV per TCK
       period and the run stops itself at the Q2 readout. Both keep the
       core benches' step control. CI took 16 min 49 s with the extracted
       detector, and the run time of each bench is in the README.
     - CI wall time in the README
   * - T5
     - medium
     - The quiescent bench repeated regulator_core's netlist inline to sense
       the detector's supply, so a change to the cell did not reach the row.
     - The bench instantiates regulator_core. The detector's share is read
       from its block bench.
     - row quiescent; block bench blk_detector
   * - T6
     - low
     - The unloaded start-up past the next push (second review, S2) was not
       run.
     - One run at ff_hot, 0.9 V code, no load, past two unloaded pushes,
       stayed between 2.4 and 6.6 mV above the code after settling and
       14.3 mV above it at most (extracted detector), recorded in the design
       notes.
     - bench startup_unloaded (recorded run, outside CI)

Crossings and layout
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - X1
     - medium
     - At ss, 1.08 V and 85 °C the push gives 2.42 mA at the 0.9 V code,
       under its 2.6 mA budget, because the hot device in its linear region
       is weaker than at ss_cold.
     - The push unit is 7.6 by 0.3 µm, whose current spreads 3.1 times
       between ff_hot and that crossing against 3.3 times at 0.2 µm. It
       gives 2.62 mA there and 8.13 mA at ff_hot (8.04 mA before). A 5.4 by
       0.2 µm unit gave 2.66 mA but put the top of the ff_hot limit cycle
       29.3 mV above the 0.9 V code, against 27.2 mV with the longer unit
       (extracted detector). The charge quantum at ss_cold rises past its
       budget and stands in the pending list.
     - row crossing_push of ``make crossings``; design notes, push current
       at ss, 1.08 V, 85 °C
   * - L1
     - medium
     - A channel-routed first draw of the detector put 2.4 fF on each
       starved node and 4.5 fF on C1 and D1. The ring slowed by 45 % and the
       trip point moved by +14 mV at tt.
     - Short channels, Metal1 links between neighbouring columns, control
       contacts over the starving PMOS and each flop between its clock and
       data taps give 1.2 fF on each starved node and 2.0 to 2.6 fF on C1,
       C2, D1 and D2. The extracted ring period was 8.64 ns at ss_cold
       against the 8 ns budget. That drawing was replaced by the
       interdigitated one of row U1, whose period of 9.61 ns at ss_cold
       stays listed.
     - block bench blk_detector on the extracted detector; row
       offset_sigma_extracted
   * - L2
     - low
     - Each line has one single-finger starving PMOS, so A B A B
       interdigitation of fingers cannot be drawn without changing the
       devices.
     - The reason given first, that a single-finger device cannot be
       interdigitated, did not hold (row U1), and the side-by-side drawing
       it kept was replaced. Each starving PMOS and first inverter is now two
       fingers, drawn in eight columns in the order dummy, reference,
       comparison, gap, gap, comparison, reference, dummy.
     - LVS of signoff/detector.toml; fault narrow_starving_pmos

Model, test logic and flow
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - M1
     - medium
     - The tap_out bench ends 215 ns after TAP_OUT is set, so the settling of
       ATEST with 10 pF on the pin and its error against VTAP were measured
       by no row in CI.
     - Own rows tap_out_error (±250 µV) and tap_out_settle (10 µs or less) on
       the test mux's block bench, with a 50 kOhm tap source and 10 pF on
       ATEST, at every corner. A tester reads ATEST 10 µs after the load.
       signoff sim at tt, ss_cold and ff_hot gave −0.08, −0.20 and +1.50 µV,
       and 2.28, 5.15 and 2.09 µs.
     - rows tap_out_error, tap_out_settle
   * - M2
     - low
     - The plan limits the push to its smallest group until the first HOLD if
       the start-up peak at the 0.9 V code exceeds 0.97 V anywhere.
     - None needed. The peak is 0.930 V at most at the CI corners and 0.912 V
       at ff, 1.32 V, 0 °C, so no limiter is built.
     - rows startup_peak; start-up bench of ``make crossings``
   * - M3
     - low
     - In Icarus, TRST_N held low from time zero by an initial value gives no
       falling edge, so the asynchronous reset never acts and the outputs stay
       unknown until the first TCK edge. On silicon the reset is a level.
     - The reset test asserts TRST_N by an edge from every power-up state it
       tries (inputs driven, unknown, toggling, TCK unknown). In the regulator
       the pin starts low through its pull-down and the bridges, and the
       mode lines are low after the supply ramp.
     - row logic_reset; row reset_startup_mode
   * - M4
     - low
     - At 30 % utilisation the core of the test register is too narrow for the
       platform's TopMetal2 power straps, and the flow stops in the power grid
       (PDN-0185).
     - The core is placed at 25 % utilisation.
     - rows flow_route and the four slack rows
   * - M5
     - low
     - The detailed router skips the LEF58_ENCLOSURE rules of the contacts and
       vias (DRT-0349), so its zero violations are against its own rule set.
       No KLayout DRC of the routed test register is run.
     - None. The routed block is not part of the macro's drawn views yet.
     - row flow_route
   * - M6
     - medium
     - The quiescent bench's stop-and-resume search for push events measured
       from one push of a no-load burst to the next, 0.11 to 0.20 µs, and
       gave 36.6 µA at tt. With the schematic detector it also stopped with
       "timestep too small".
     - One fixed 4.5 µs window, with the events found afterwards. An event is
       the first push after 0.5 µs without one, so a whole burst cycle is
       averaged: 43.3 µA over 2.43 µs at tt (signoff sim, extracted detector).
     - row quiescent
   * - M7
     - medium
     - The model bench's triangle reached 18 mV above VREF at the divided
       node, under the 20 mV of its own dead-zone row. A dead zone past the
       row then stopped the bench with a decision still pending instead of
       reading as a figure. With the gap load drawn 0.84 µm wide the bench
       stopped so at ss_cold and ff_hot, and with the wider triangle still at
       ss_cold.
     - The triangle reaches 40 mV above VREF. With it the design reads 6.5,
       4.0 and 10.0 mV at tt, ss_cold and ff_hot, and the planted gap load of
       0.76 µm reads 17.2, 9.3 and 26.0 mV (signoff sim). The tt ripple
       agreement moved from +3.1 and +10.2 % to +2.6 and +10.3 %. Planted
       loads of 0.70 µm and 0.84 µm each stopped one tt regulation run of
       the bench with "timestep too small" (node code1), so the row gave no
       figure at tt and the fault check counted an error, not a fail.
     - row model_deadzone; fault wide_gap_load
   * - M8
     - low
     - The model's ripple agreement turns on a whole number of push periods
       per limit cycle, so a few tenths of a millivolt in the trips or of a
       nanosecond in the latency can move the model to the next cycle and
       its ripple by a third.
     - None. The bench reads the latency and the trips through the real
       divider and test mux, and the margin at tt is +10.3 % against ±20 %.
     - row model_ripple
   * - M9
     - low
     - The model's detector deck repeats the wire loads of regulator_core
       (3, 2, 5, 6 and 6 fF) and stands in 3 fF for each of the push and pull
       gating inputs on Q1 and Q2. A change to regulator_core's loads or to
       the gating would not reach the latency and trips that the model reads.
     - Not mended yet. The deck should instantiate regulator_core with VOUT
       forced and LOOP_OPEN high, so the real gating loads Q1 and Q2. That
       moves the model's latency, and the ripple agreement must be rerun at
       tt, so it stands as an open item.
     - pending row model_detector_deck


Review of the complete regulator
--------------------------------

The release candidate (model, test logic and flow, four planted faults,
datasheet) was read part by part: the drawn detector and its extracted
netlist, the model against Hsieh and Hwang, "All Digital Linear Voltage
Regulator for Super- to Near-Threshold Operation", Section II-B, the test
logic and its flow, and every document, with scratch runs outside CI. Each
case below was run or measured as its text says.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 35 17

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - U1
     - high
     - The specification asks for the two lines interdigitated, and they are
       drawn side by side, one slice each. Row L2's reason does not hold,
       because two fingers of 0.3 µm are drawable.
     - Each starving PMOS and first inverter is two fingers. Eight columns,
       alike but for the wider taps of C1 and C2, hold one finger of each
       device in the order dummy,
       reference, comparison, gap, gap, comparison, reference, dummy, so
       every matched finger has the same neighbours and the lines share a
       common centroid (design notes, Starved nodes coupled to the launch
       edge).
     - LVS; row offset_sigma_extracted; layout picture
   * - U2
     - high
     - A redraw renumbers the devices, so its 30 fixed-seed samples are a new
       draw. With a true sigma near 4.48 mV (300 extracted samples), a
       30-sample sigma reads above 5 mV about one time in six.
     - The starving PMOS fingers are 0.46 by 2.8 µm and the first inverters
       were resized against the kit's width error, before the redraw. The
       extracted sigma at tt is 3.79 mV from 30 fixed-seed samples of the
       new draw (3.48 mV on the schematic). The detector now draws 35.9 µA
       at tt on its block bench (34.1 µA before), and the ring period is
       4.03 ns (3.46 ns before), both extracted.
     - row offset_sigma_extracted
   * - U3
     - high
     - The model's response constraint starts the overshoot at code − 2·DZ
       and the undershoot at code + 2·DZ, four dead zones of travel that the
       loop does not have. Started from the push trip, the 0.9 V margins fall
       from 9.6 to 5.6 ns at tt and from 6.3 to 2.1 ns at ff_hot, and from
       the paper's VOUT + 2·resolution ff_hot reads −1.8 ns.
     - open
     - rows model_response
   * - U4
     - high
     - TDO is timed with 5 fF of load while every bench hangs 5 pF on it. A
       sg13g2_buf_1 into 5 pF takes 13.8 ns to 50 % at tt, and STA of the
       routed block with 5 pF gives −20.5 ns of setup slack at the slow
       corner with capacitance and slew violations, against a datasheet TCK
       of 100 MHz.
     - open
     - flow rows; logic bench
   * - U5
     - medium
     - The extracted trip moves from −1.3, −0.2 and +0.8 mV (schematic) to
       +0.6, +3.4 and +5.0 mV at tt, ss_cold and ff_hot. VREF_IN runs on
       Metal2 across the row under all seven Metal3 risers (6.8 fF against
       3.3 fF on VCMP), and the C and D trunks differ in length.
     - VREF_IN and VCMP run as Metal2 trunks of one length over the
       starving fingers, each to its own decoupling PMOS (7.75 and 5.81 fF
       extracted, VREF_IN with four fingers' contacts and the link to its
       resistor). The C and D trunks are of one length, and the SLOW lines
       lie between VSS shields that keep LAUNCH and the trunks off them.
       Clock taps of twice minimum width cancel the clock pin's larger load
       sensitivity. The extracted
       trip is −0.11, −0.26 and +1.05 mV at tt, ss_cold and ff_hot, against
       −1.45, −1.42 and −0.86 mV on the schematic.
     - own trip row on blk_detector
   * - U6
     - medium
     - Detector offset and divider error enter the model at their nominal
       values only, so its error and long-profile excursions leave out
       mismatch (3 sigma adds about 25 mV at the 0.9 V code).
     - open
     - model rows; datasheet table
   * - U7
     - medium
     - The model's tests catch a factor of 2 in every equation, but none of
       eight slips in the code that applies them (start levels swapped, pull
       current fed to the push fit, on and off delays swapped, latencies
       swapped).
     - open
     - unit tests
   * - U8
     - medium
     - The logic bench checks TDO only from the sixth shift edge, so a TDO
       that shows the old word during a shift passes. The reset test samples
       on falling edges only, so an unknown lasting half a period passes.
     - open
     - logic bench; a second logic fault
   * - U9
     - medium
     - At ss_cold, 0.9 V code and a constant 0.2 mA load, ngspice stops with
       "timestep too small" on node code1 at 1.10 µs.
     - open
     - a light-load bench at every corner
   * - U10
     - low
     - At ss_cold and the 0.6 V code the light-load limit cycle reaches about
       30.5 mV above the code (the datasheet's load-step plot, before the
       step).
     - open
     - datasheet; dual-mode rows
   * - U11
     - low
     - About a dozen figures disagree between the README, the datasheet, the
       review table, the design notes and the crossings record (ring period
       8.64, 8.65 and 8.69 ns, run names, open items).
     - open
     - read at review
   * - U12
     - low
     - The VREF series rhigh reads 45.7 kΩ at tt, not the 38 kΩ of its
       comment.
     - It stays 14 µm and its comment gives its real value, 45.7 kΩ at tt.
       With minimum clock taps, shorter resistors of 9 and 4 µm moved the
       schematic trip at ff_hot from +1.51 to +1.72 and +2.55 mV with a
       50 kΩ tap source (design notes, Series resistor on VREF).
     - block bench blk_detector
   * - U13
     - low
     - The model's detector deck stands a 9 fF load in for regulator_core on
       Q1 and Q2. The core's real load changes the flop delay by 11 to 18 ps,
       under 1 % of the latency.
     - open
     - pending row model_detector_deck
   * - U14
     - high
     - The offset row is held at tt (4.74 mV extracted), but the detector
       works at every corner. Thirty fixed-seed samples at ff_hot, with the
       offset bench's settling window lengthened to 60 ns, gave a sigma of
       6.5 mV and a mean of +5.8 mV at VCMP (−10.3 to +18.7 mV), 35 mV at
       the 0.9 V output at 3 sigma.
     - The first inverters' threshold was moved up the starved ramp and
       the clock taps widened. The extracted sigma is 3.79, 2.53 and 5.74
       mV at tt, ss_cold and ff_hot (30 samples each, ``make
       offset-corners``), against 3.48, 2.53 and 4.70 mV on the schematic.
       Both offset rows are now held at every corner. They are missed at
       ff_hot and stand in the pending list with their attempts.
     - rows offset_sigma and offset_sigma_extracted at every corner
   * - U15
     - low
     - At tt and the 0.9 V code the push at times stays on a ring period
       longer. A 0.1 ns step reads 42.5 mV, not the tabulated 27.84 mV.
     - README, datasheet and pending row say so.
     - row ripple over 1 µs
   * - U16
     - low
     - At ss_cold a step at 0.75 µs took the output 33.1 mV below the
       0.9 V code for 29 ns. The 0 ns recovery holds at the bench's phase.
     - The datasheet says so.
     - row recovery, one step phase
   * - U17
     - low
     - Without load at ss_cold, one push held a ring period longer adds
       about 26 mV, so bursts after the 1 µs read window can pass 30 mV
       above the code.
     - Datasheet says settling is read to 1 µs.
     - row startup_settle, to 1 µs
