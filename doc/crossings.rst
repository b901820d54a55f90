Crossings
=========

The CI corners pair each process with one end of the supply and temperature
ranges. The specification's ranges also allow other combinations, and each
block's shortest testbench is run once at each of them before the corners
count as closed. These runs are kept out of CI. The configuration
``benches/crossings.toml`` includes ``signoff/regulator.toml``, adds the
crossings as corners and holds each block to its budget with rows of its own,
so every figure below is judged by signoff. ``make crossings`` runs the six
block benches at the five crossings and at the three CI corners, runs the
start-up bench once at ff_high_cold, and rewrites this file from the heading
"Last run" down. All figures are from the schematic.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Passives
     - Case
   * - ss_low_hot
     - ss
     - 1.08 V
     - 85 °C
     - wcs
     - weakest push at the 0.9 V code
   * - ff_high_cold
     - ff
     - 1.32 V
     - 0 °C
     - bcs
     - largest push current and start-up peak
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 °C
     - bcs
     - fast devices with the least supply and the most leakage
   * - tt_passives_bcs
     - tt
     - 1.20 V
     - 27 °C
     - bcs
     - lowest resistance and capacitance
   * - tt_passives_wcs
     - tt
     - 1.20 V
     - 27 °C
     - wcs
     - highest resistance and capacitance

The slow crossing keeps the wcs passives of ss_cold and the fast ones keep the
bcs passives of ff_hot. The start-up bench runs at ff_high_cold with the 0.9 V
code and no load, where the push is strongest and nothing holds the output
down.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Rows
     - Figure
     - Bound
     - Basis
   * - crossing_period
     - ``blk_detector.period_ns``
     - 1 to 8 ns
     - ring period budgets of ff_hot and ss_cold
   * - crossing_deadzone
     - ``blk_detector.deadzone_mv``
     - 3 to 20 mV
     - dead-zone limit at the divided node
   * - crossing_trip
     - ``blk_detector.trip_mv``
     - ±5 mV
     - detector systematic offset in the error budget
   * - crossing_push
     - ``blk_push.ipush9_ma``
     - 2.6 mA or more
     - push current at the 0.9 V code, output at the code
   * - crossing_pull6 to crossing_pull9
     - ``blk_pull.ipull6_ma`` to ``ipull9_ma``
     - 0.3 to 4 mA
     - pull current at the code
   * - divider_ratio6 to divider_ratio9
     - ``blk_divider.ratio_err6_pct`` to ``ratio_err9_pct``
     - ±0.5 %
     - tap ratio, also held in CI by the same rows of ``signoff/regulator.toml``
   * - crossing_tap_settle6 to crossing_tap_settle9
     - ``blk_divider.settle6_ns`` to ``settle9_ns``
     - 2 ns or less
     - loop latency budget at ss_cold (10 ns) less its period budget (8 ns)
   * - crossing_tap_switch, crossing_mux_switch
     - ``blk_divider.ron_tap_kohm``, ``blk_testmux.ron_normal_kohm``
     - 40 kOhm or less
     - 31 kOhm gives a tap time constant of 1.36 ns at ss_cold on the divider
       bench, so 40 kOhm stays near the 2 ns budget
   * - crossing_mux_normal, crossing_mux_test, crossing_mux_tap_out
     - ``blk_testmux.vcmp_normal_err_uv``, ``vcmp_test_err_uv``,
       ``tap_out_err_uv``
     - ±250 µV
     - a tenth of the divider term of the error budget, which is ±4.5 mV at
       the output and ±2.5 mV at VCMP for the 0.9 V code
   * - crossing_decap
     - ``blk_decap.cdecap_pf``
     - 900 pF or more
     - the loop rows at ff_hot are met with the bcs plates (905 pF)
   * - crossing_startup_peak
     - ``startup.peak_v``, 0.9 V code, no load
     - 0.97 V or less
     - design target under the 1.0 V limit

The locked rows of the start-up bench (startup_peak, startup_settle and
startup_oscillator) are judged at ff_high_cold as well.

Push at ss_low_hot
------------------

With push units 4.9 µm wide, the 0.9 V code gave 2.42 mA at ss_low_hot,
below its 2.6 mA budget, against 2.69 mA at ss_cold. With 0.18 V across it the
push device works in its linear region, where the lower mobility at 85 °C
costs more current than the lower threshold gains. The unit is now 5.4 µm
wide, which gives 2.66 mA at ss_low_hot and 2.96 mA at ss_cold. At
ff_high_cold it gives 9.85 mA, and with a loop latency of about 2.37 ns (ring
period 2.07 ns, push delay 0.24 ns, tap 0.06 ns) the charge quantum is 23 pC,
within its 28 pC budget.

The wider push costs margin at the fast end. The table compares both widths on
the loop benches at the 0.9 V code with 2 mA, each run by ``signoff sim`` at
one corner with ``--at code=9``.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - 4.9 µm
     - 5.4 µm
   * - regulation, ff_hot
     - error_mv
     - +5.65
     - +6.58
   * - regulation, ff_hot
     - ripple_mv
     - 34.7
     - 37.6
   * - regulation, ff_hot
     - high_mv
     - +25.0
     - +28.5
   * - regulation, ss_low_hot
     - error_mv
     - −4.22
     - −5.50
   * - regulation, ss_low_hot
     - low_mv
     - −20.8
     - −21.1
   * - loadstep, ss_low_hot
     - droop_mv
     - 24.8
     - 25.1
   * - loadstep, ss_low_hot
     - recovery_ns
     - 0
     - 0

Every row is met with either width. Note that the top of the limit cycle at
ff_hot now lies 28.5 mV above the code, past the 27 mV swing that the error
budget allows and 1.5 mV inside the 30 mV band of the recovery and start-up
rows. The start-up bench at ff_hot with 2 mA still settles at once (0 ns,
peak 0.928 V).

Other blocks
------------

The detector, divider, test mux, pull and decap meet their budgets at every
crossing. The largest dead zone at a crossing is 9.37 mV at ff_high_cold,
against 10.07 mV at ff_hot and the 14 mV that the unloaded start-up allows at
the fast end. The test path's leakage at 85 °C moves VCMP by 125 µV at
ff_low_hot and 146 µV at ff_hot with ATEST at the high rail. The decap follows
the cap corner alone (905 pF at bcs, 1106 pF at wcs). The start-up peak at
ff_high_cold with the 0.9 V code and no load is 0.909 V.
