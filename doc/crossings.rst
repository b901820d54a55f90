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
   * - detector_trip
     - ``blk_detector.trip_mv``
     - ±5 mV
     - detector systematic offset in the error budget, the row of
       ``signoff/regulator.toml`` that this configuration includes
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

With 0.18 V across it at the 0.9 V code, the push unit works in its linear
region at ss_low_hot, where the lower mobility at 85 °C costs more current
than the lower threshold gains. The 4.9 by 0.2 µm unit gave 2.42 mA there,
below the 2.6 mA budget. The unit is now 7.6 by 0.3 µm, which gives 2.62 mA
at ss_low_hot and 8.13 mA at ff_hot, because a longer unit spreads less
between the two corners. A 5.4 by 0.2 µm unit gives 2.66 mA at ss_low_hot
but 8.82 mA at ff_hot. The design notes compare the three units on the loop
benches.

The regulation bench at ss_low_hot and the 0.9 V code, outside CI, gives
an error of −10.3 mV, a ripple of 35.0 mV and a lowest output 28.7 mV below
the code with the 7.6 µm unit and the redrawn detector, at a ring period of
8.96 ns (``signoff sim benches/crossings.toml regulation --corner ss_low_hot
--at code=9`` on commit 2cfc47e, extracted detector). It was 24.8 mV below
with the first drawing.

Other blocks
------------

The detector is simulated as its extracted layout in these runs. Its trip
point lies between −0.29 mV (ss_low_hot) and +1.05 mV (ff_hot) and its dead
zone between 4.38 mV (ss_cold) and 9.95 mV (ff_hot), within their budgets at
every crossing. Its ring period is 9.61 ns at ss_cold and 8.97 ns at
ss_low_hot, past the 8 ns budget, which stands in the pending list. The
schematic gives a trip of −1.42 to −0.86 mV at the CI corners (``blk_detector``
with ``--schematic``). The divider, test mux, pull and decap meet their
budgets at every crossing. The decap follows the cap corner alone (905 pF at
bcs, 1106 pF at wcs). The start-up peak at ff_high_cold with the 0.9 V code
and no load is 0.923 V.

Last run
--------

Commit e567602, run on 2026-12-24 11:08 UTC by ``make crossings``.
It ran these two commands, which ended with exit status 1 and 0.

::

   signoff sim benches/crossings.toml blk_detector blk_divider blk_testmux blk_push blk_pull blk_decap --corner ss_low_hot,ff_high_cold,ff_low_hot,tt_passives_bcs,tt_passives_wcs,tt,ss_cold,ff_hot -j 2 --out build/crossings/blocks
   signoff sim benches/crossings.toml startup --corner ff_high_cold --at code=9 --at load_ma=0 -j 1 --out build/crossings/startup

Rows, blocks
~~~~~~~~~~~~~~~~

.. csv-table::
   :header-rows: 1

   row,where,value,unit,netlist
   detector_trip,ss_low_hot,-0.2873,mV,configured
   detector_trip,ff_high_cold,0.9033,mV,configured
   detector_trip,ff_low_hot,0.4158,mV,configured
   detector_trip,tt_passives_bcs,0.1264,mV,configured
   detector_trip,tt_passives_wcs,-0.0945,mV,configured
   detector_trip,tt,-0.1088,mV,configured
   detector_trip,ss_cold,-0.2552,mV,configured
   detector_trip,ff_hot,1.0497,mV,configured
   divider_ratio6,ss_low_hot,-0.000317402,%,schematic
   divider_ratio6,ff_high_cold,-0.000316249,%,schematic
   divider_ratio6,ff_low_hot,-0.000191841,%,schematic
   divider_ratio6,tt_passives_bcs,-0.000350279,%,schematic
   divider_ratio6,tt_passives_wcs,-0.000540901,%,schematic
   divider_ratio6,tt,-0.000445421,%,schematic
   divider_ratio6,ss_cold,-0.000590803,%,schematic
   divider_ratio6,ff_hot,-8.8629e-05,%,schematic
   divider_ratio7,ss_low_hot,0.138327,%,schematic
   divider_ratio7,ff_high_cold,0.138363,%,schematic
   divider_ratio7,ff_low_hot,0.138543,%,schematic
   divider_ratio7,tt_passives_bcs,0.138322,%,schematic
   divider_ratio7,tt_passives_wcs,0.138014,%,schematic
   divider_ratio7,tt,0.138168,%,schematic
   divider_ratio7,ss_cold,0.137939,%,schematic
   divider_ratio7,ff_hot,0.138693,%,schematic
   divider_ratio8,ss_low_hot,-0.000746402,%,schematic
   divider_ratio8,ff_high_cold,-0.000675448,%,schematic
   divider_ratio8,ff_low_hot,-0.000469656,%,schematic
   divider_ratio8,tt_passives_bcs,-0.000715274,%,schematic
   divider_ratio8,tt_passives_wcs,-0.00110121,%,schematic
   divider_ratio8,tt,-0.000908526,%,schematic
   divider_ratio8,ss_cold,-0.00118957,%,schematic
   divider_ratio8,ff_hot,-0.000300303,%,schematic
   divider_ratio9,ss_low_hot,-0.000891953,%,schematic
   divider_ratio9,ff_high_cold,-0.000788468,%,schematic
   divider_ratio9,ff_low_hot,-0.000571629,%,schematic
   divider_ratio9,tt_passives_bcs,-0.000821994,%,schematic
   divider_ratio9,tt_passives_wcs,-0.00126172,%,schematic
   divider_ratio9,tt,-0.00104223,%,schematic
   divider_ratio9,ss_cold,-0.00135782,%,schematic
   divider_ratio9,ff_hot,-0.000400256,%,schematic
   tap_out_error,ss_low_hot,0.438213,uV,schematic
   tap_out_error,ff_high_cold,0.405413,uV,schematic
   tap_out_error,ff_low_hot,0.339552,uV,schematic
   tap_out_error,tt_passives_bcs,-0.0844544,uV,schematic
   tap_out_error,tt_passives_wcs,-0.0844544,uV,schematic
   tap_out_error,tt,-0.0844544,uV,schematic
   tap_out_error,ss_cold,-0.204967,uV,schematic
   tap_out_error,ff_hot,1.49589,uV,schematic
   tap_out_settle,ss_low_hot,3.36352,us,schematic
   tap_out_settle,ff_high_cold,2.09214,us,schematic
   tap_out_settle,ff_low_hot,2.29892,us,schematic
   tap_out_settle,tt_passives_bcs,2.27866,us,schematic
   tap_out_settle,tt_passives_wcs,2.27934,us,schematic
   tap_out_settle,tt,2.279,us,schematic
   tap_out_settle,ss_cold,5.14718,us,schematic
   tap_out_settle,ff_hot,2.08958,us,schematic
   crossing_period,ss_low_hot,8.969,ns,configured
   crossing_period,ff_high_cold,2.34548,ns,configured
   crossing_period,ff_low_hot,4.95193,ns,configured
   crossing_period,tt_passives_bcs,4.0304,ns,configured
   crossing_period,tt_passives_wcs,4.02738,ns,configured
   crossing_period,tt,4.02825,ns,configured
   crossing_period,ss_cold,9.609,ns,configured
   crossing_period,ff_hot,2.78189,ns,configured
   crossing_deadzone,ss_low_hot,5.197,mV,configured
   crossing_deadzone,ff_high_cold,8.9503,mV,configured
   crossing_deadzone,ff_low_hot,6.3097,mV,configured
   crossing_deadzone,tt_passives_bcs,6.7239,mV,configured
   crossing_deadzone,tt_passives_wcs,6.4769,mV,configured
   crossing_deadzone,tt,6.6027,mV,configured
   crossing_deadzone,ss_cold,4.3828,mV,configured
   crossing_deadzone,ff_hot,9.9497,mV,configured
   crossing_push,ss_low_hot,2.618,mA,schematic
   crossing_push,ff_high_cold,9.32521,mA,schematic
   crossing_push,ff_low_hot,3.27088,mA,schematic
   crossing_push,tt_passives_bcs,5.50633,mA,schematic
   crossing_push,tt_passives_wcs,5.50633,mA,schematic
   crossing_push,tt,5.50633,mA,schematic
   crossing_push,ss_cold,3.02088,mA,schematic
   crossing_push,ff_hot,8.12687,mA,schematic
   crossing_pull6,ss_low_hot,0.380925,mA,schematic
   crossing_pull6,ff_high_cold,0.953525,mA,schematic
   crossing_pull6,ff_low_hot,0.545693,mA,schematic
   crossing_pull6,tt_passives_bcs,0.653177,mA,schematic
   crossing_pull6,tt_passives_wcs,0.653177,mA,schematic
   crossing_pull6,tt,0.653177,mA,schematic
   crossing_pull6,ss_cold,0.423983,mA,schematic
   crossing_pull6,ff_hot,0.790409,mA,schematic
   crossing_pull7,ss_low_hot,0.393145,mA,schematic
   crossing_pull7,ff_high_cold,1.00524,mA,schematic
   crossing_pull7,ff_low_hot,0.571578,mA,schematic
   crossing_pull7,tt_passives_bcs,0.678565,mA,schematic
   crossing_pull7,tt_passives_wcs,0.678565,mA,schematic
   crossing_pull7,tt,0.678565,mA,schematic
   crossing_pull7,ss_cold,0.435137,mA,schematic
   crossing_pull7,ff_hot,0.840157,mA,schematic
   crossing_pull8,ss_low_hot,0.402847,mA,schematic
   crossing_pull8,ff_high_cold,1.04501,mA,schematic
   crossing_pull8,ff_low_hot,0.591818,mA,schematic
   crossing_pull8,tt_passives_bcs,0.698042,mA,schematic
   crossing_pull8,tt_passives_wcs,0.698042,mA,schematic
   crossing_pull8,tt,0.698042,mA,schematic
   crossing_pull8,ss_cold,0.444173,mA,schematic
   crossing_pull8,ff_hot,0.879144,mA,schematic
   crossing_pull9,ss_low_hot,0.410938,mA,schematic
   crossing_pull9,ff_high_cold,1.0765,mA,schematic
   crossing_pull9,ff_low_hot,0.608254,mA,schematic
   crossing_pull9,tt_passives_bcs,0.713682,mA,schematic
   crossing_pull9,tt_passives_wcs,0.713682,mA,schematic
   crossing_pull9,tt,0.713682,mA,schematic
   crossing_pull9,ss_cold,0.451859,mA,schematic
   crossing_pull9,ff_hot,0.910375,mA,schematic
   crossing_tap_settle6,ss_low_hot,0.571494,ns,schematic
   crossing_tap_settle6,ff_high_cold,0.057463,ns,schematic
   crossing_tap_settle6,ff_low_hot,0.127229,ns,schematic
   crossing_tap_settle6,tt_passives_bcs,0.118956,ns,schematic
   crossing_tap_settle6,tt_passives_wcs,0.135158,ns,schematic
   crossing_tap_settle6,tt,0.125662,ns,schematic
   crossing_tap_settle6,ss_cold,1.3595,ns,schematic
   crossing_tap_settle6,ff_hot,0.05685,ns,schematic
   crossing_tap_settle7,ss_low_hot,0.515756,ns,schematic
   crossing_tap_settle7,ff_high_cold,0.054816,ns,schematic
   crossing_tap_settle7,ff_low_hot,0.118666,ns,schematic
   crossing_tap_settle7,tt_passives_bcs,0.111558,ns,schematic
   crossing_tap_settle7,tt_passives_wcs,0.12415,ns,schematic
   crossing_tap_settle7,tt,0.11781,ns,schematic
   crossing_tap_settle7,ss_cold,1.21975,ns,schematic
   crossing_tap_settle7,ff_hot,0.054202,ns,schematic
   crossing_tap_settle8,ss_low_hot,0.46084,ns,schematic
   crossing_tap_settle8,ff_high_cold,0.051308,ns,schematic
   crossing_tap_settle8,ff_low_hot,0.108774,ns,schematic
   crossing_tap_settle8,tt_passives_bcs,0.101675,ns,schematic
   crossing_tap_settle8,tt_passives_wcs,0.114096,ns,schematic
   crossing_tap_settle8,tt,0.107829,ns,schematic
   crossing_tap_settle8,ss_cold,1.09235,ns,schematic
   crossing_tap_settle8,ff_hot,0.050603,ns,schematic
   crossing_tap_settle9,ss_low_hot,0.493757,ns,schematic
   crossing_tap_settle9,ff_high_cold,0.05217,ns,schematic
   crossing_tap_settle9,ff_low_hot,0.113528,ns,schematic
   crossing_tap_settle9,tt_passives_bcs,0.105314,ns,schematic
   crossing_tap_settle9,tt_passives_wcs,0.114139,ns,schematic
   crossing_tap_settle9,tt,0.109316,ns,schematic
   crossing_tap_settle9,ss_cold,1.16994,ns,schematic
   crossing_tap_settle9,ff_hot,0.051916,ns,schematic
   crossing_tap_switch,ss_low_hot,15.307,kOhm,schematic
   crossing_tap_switch,ff_high_cold,1.60452,kOhm,schematic
   crossing_tap_switch,ff_low_hot,4.16333,kOhm,schematic
   crossing_tap_switch,tt_passives_bcs,3.777,kOhm,schematic
   crossing_tap_switch,tt_passives_wcs,3.72384,kOhm,schematic
   crossing_tap_switch,tt,3.75031,kOhm,schematic
   crossing_tap_switch,ss_cold,31.2176,kOhm,schematic
   crossing_tap_switch,ff_hot,1.58394,kOhm,schematic
   crossing_mux_switch,ss_low_hot,15.355,kOhm,schematic
   crossing_mux_switch,ff_high_cold,1.59957,kOhm,schematic
   crossing_mux_switch,ff_low_hot,4.1349,kOhm,schematic
   crossing_mux_switch,tt_passives_bcs,3.74879,kOhm,schematic
   crossing_mux_switch,tt_passives_wcs,3.74879,kOhm,schematic
   crossing_mux_switch,tt,3.74879,kOhm,schematic
   crossing_mux_switch,ss_cold,32.1254,kOhm,schematic
   crossing_mux_switch,ff_hot,1.57782,kOhm,schematic
   crossing_mux_normal,ss_low_hot,1.78572,uV,schematic
   crossing_mux_normal,ff_high_cold,5.8537,uV,schematic
   crossing_mux_normal,ff_low_hot,124.928,uV,schematic
   crossing_mux_normal,tt_passives_bcs,1.30633,uV,schematic
   crossing_mux_normal,tt_passives_wcs,1.30633,uV,schematic
   crossing_mux_normal,tt,1.30633,uV,schematic
   crossing_mux_normal,ss_cold,-0.0746087,uV,schematic
   crossing_mux_normal,ff_hot,145.861,uV,schematic
   crossing_mux_test,ss_low_hot,0.105333,uV,schematic
   crossing_mux_test,ff_high_cold,0.00983663,uV,schematic
   crossing_mux_test,ff_low_hot,0.0695321,uV,schematic
   crossing_mux_test,tt_passives_bcs,-0.00063483,uV,schematic
   crossing_mux_test,tt_passives_wcs,-0.00063483,uV,schematic
   crossing_mux_test,tt,-0.00063483,uV,schematic
   crossing_mux_test,ss_cold,-0.00347133,uV,schematic
   crossing_mux_test,ff_hot,0.0611444,uV,schematic
   crossing_mux_tap_out,ss_low_hot,0.438213,uV,schematic
   crossing_mux_tap_out,ff_high_cold,0.405413,uV,schematic
   crossing_mux_tap_out,ff_low_hot,0.339552,uV,schematic
   crossing_mux_tap_out,tt_passives_bcs,-0.0844544,uV,schematic
   crossing_mux_tap_out,tt_passives_wcs,-0.0844544,uV,schematic
   crossing_mux_tap_out,tt,-0.0844544,uV,schematic
   crossing_mux_tap_out,ss_cold,-0.204967,uV,schematic
   crossing_mux_tap_out,ff_hot,1.49589,uV,schematic
   crossing_decap,ss_low_hot,1106.1351417,pF,schematic
   crossing_decap,ff_high_cold,904.99757762,pF,schematic
   crossing_decap,ff_low_hot,905.27940845,pF,schematic
   crossing_decap,tt_passives_bcs,905.08426561,pF,schematic
   crossing_decap,tt_passives_wcs,1105.8968077,pF,schematic
   crossing_decap,tt,1005.4904808,pF,schematic
   crossing_decap,ss_cold,1105.7910276,pF,schematic
   crossing_decap,ff_hot,905.27940845,pF,schematic

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Trip point at VCMP against VREF, detector alone, slow ramp through 50 kOhm | at least -5, at most 5 | 1.0497 | mV | ff_hot | -0.2873 | 1.0497 | met |
   | Tap ratio error at the 0.6 V code, divider alone | at least -0.5, at most 0.5 | -0.0005908 | % | ss_cold | -0.0005908 | -8.8629e-05 | met on the schematic |
   | Tap ratio error at the 0.7 V code, divider alone | at least -0.5, at most 0.5 | 0.13869 | % | ff_hot | 0.13794 | 0.13869 | met on the schematic |
   | Tap ratio error at the 0.8 V code, divider alone | at least -0.5, at most 0.5 | -0.0011896 | % | ss_cold | -0.0011896 | -0.0003003 | met on the schematic |
   | Tap ratio error at the 0.9 V code, divider alone | at least -0.5, at most 0.5 | -0.0013578 | % | ss_cold | -0.0013578 | -0.00040026 | met on the schematic |
   | ATEST less VTAP under TAP_OUT, 10 pF on ATEST, tester released | at least -250, at most 250 | 1.4959 | uV | ff_hot | -0.20497 | 1.4959 | met on the schematic |
   | ATEST within 1 mV of VTAP after TAP_OUT is set, 10 pF on ATEST | at most 10 | 5.1472 | us | ss_cold | 2.0896 | 5.1472 | met on the schematic |
   | Ring period | at least 1, at most 8 | 9.609 | ns | ss_cold | 2.3455 | 9.609 | missed |
   | Dead zone at the divided node, detector alone | at least 3, at most 20 | 4.3828 | mV | ss_cold | 4.3828 | 9.9497 | met |
   | Push current at the 0.9 V code, output at the code | at least 2.6 | 2.618 | mA | ss_low_hot | 2.618 | 9.3252 | met on the schematic |
   | Pull current at the 0.6 V code | at least 0.3, at most 4 | 0.38093 | mA | ss_low_hot | 0.38093 | 0.95352 | met on the schematic |
   | Pull current at the 0.7 V code | at least 0.3, at most 4 | 0.39315 | mA | ss_low_hot | 0.39315 | 1.0052 | met on the schematic |
   | Pull current at the 0.8 V code | at least 0.3, at most 4 | 0.40285 | mA | ss_low_hot | 0.40285 | 1.045 | met on the schematic |
   | Pull current at the 0.9 V code | at least 0.3, at most 4 | 0.41094 | mA | ss_low_hot | 0.41094 | 1.0765 | met on the schematic |
   | Tap time constant at the 0.6 V code | at most 2 | 1.3595 | ns | ss_cold | 0.05685 | 1.3595 | met on the schematic |
   | Tap time constant at the 0.7 V code | at most 2 | 1.2197 | ns | ss_cold | 0.054202 | 1.2197 | met on the schematic |
   | Tap time constant at the 0.8 V code | at most 2 | 1.0923 | ns | ss_cold | 0.050603 | 1.0923 | met on the schematic |
   | Tap time constant at the 0.9 V code | at most 2 | 1.1699 | ns | ss_cold | 0.051916 | 1.1699 | met on the schematic |
   | On-resistance of the tap switch, 0.9 V code | at most 40 | 31.218 | kOhm | ss_cold | 1.5839 | 31.218 | met on the schematic |
   | On-resistance of the normal path, VTAP to VCMP | at most 40 | 32.125 | kOhm | ss_cold | 1.5778 | 32.125 | met on the schematic |
   | VCMP error in normal mode, ATEST at either rail | at least -250, at most 250 | 145.86 | uV | ff_hot | -0.074609 | 145.86 | met on the schematic |
   | VCMP error in test mode, ATEST driving | at least -250, at most 250 | 0.10533 | uV | ss_low_hot | -0.0034713 | 0.10533 | met on the schematic |
   | ATEST error under TAP_OUT, tester released | at least -250, at most 250 | 1.4959 | uV | ff_hot | -0.20497 | 1.4959 | met on the schematic |
   | Output capacitance | at least 900 | 905 | pF | ff_high_cold | 905 | 1106.1 | met on the schematic |

Figures, blocks
~~~~~~~~~~~~~~~~~~~

::

   blk_detector ss_low_hot: first=4.1052e-08, last=1.3074e-07, supply=-1.3705e-05, q1_fall=1.2005e-06, q2_fall=1.372e-06, vcmp_q1=0.49971, vcmp_q2=0.50491, period_ns=8.969, trip_mv=-0.2873, deadzone_mv=5.197, idet_ua=13.705, energy_fj=132.75
   blk_detector ff_high_cold: first=1.3739e-08, last=3.7194e-08, supply=-7.6355e-05, q1_fall=1.2398e-06, q2_fall=1.5352e-06, vcmp_q1=0.5009, vcmp_q2=0.50985, period_ns=2.3455, trip_mv=0.9033, deadzone_mv=8.9503, idet_ua=76.355, energy_fj=236.4
   blk_detector ff_low_hot: first=2.4003e-08, last=7.3522e-08, supply=-3.4632e-05, q1_fall=1.2237e-06, q2_fall=1.4319e-06, vcmp_q1=0.50042, vcmp_q2=0.50673, period_ns=4.9519, trip_mv=0.4158, deadzone_mv=6.3097, idet_ua=34.632, energy_fj=185.22
   blk_detector tt_passives_bcs: first=2.0464e-08, last=6.0768e-08, supply=-3.5968e-05, q1_fall=1.2142e-06, q2_fall=1.4361e-06, vcmp_q1=0.50013, vcmp_q2=0.50685, period_ns=4.0304, trip_mv=0.1264, deadzone_mv=6.7239, idet_ua=35.968, energy_fj=173.96
   blk_detector tt_passives_wcs: first=2.201e-08, last=6.2284e-08, supply=-3.5974e-05, q1_fall=1.2069e-06, q2_fall=1.4206e-06, vcmp_q1=0.49991, vcmp_q2=0.50638, period_ns=4.0274, trip_mv=-0.0945, deadzone_mv=6.4769, idet_ua=35.974, energy_fj=173.86
   blk_detector tt: first=2.1249e-08, last=6.1532e-08, supply=-3.5934e-05, q1_fall=1.2064e-06, q2_fall=1.4243e-06, vcmp_q1=0.49989, vcmp_q2=0.50649, period_ns=4.0282, trip_mv=-0.1088, deadzone_mv=6.6027, idet_ua=35.934, energy_fj=173.7
   blk_detector ss_cold: first=4.502e-08, last=1.4111e-07, supply=-1.1265e-05, q1_fall=1.2016e-06, q2_fall=1.3462e-06, vcmp_q1=0.49974, vcmp_q2=0.50413, period_ns=9.609, trip_mv=-0.2552, deadzone_mv=4.3828, idet_ua=11.265, energy_fj=116.91
   blk_detector ff_hot: first=1.4935e-08, last=4.2754e-08, supply=-7.2965e-05, q1_fall=1.2446e-06, q2_fall=1.573e-06, vcmp_q1=0.50105, vcmp_q2=0.511, period_ns=2.7819, trip_mv=1.0497, deadzone_mv=9.9497, idet_ua=72.965, energy_fj=267.94
   blk_divider ss_low_hot: tap6_mv=500, ratio_err6_pct=-0.0003174, out_err6_mv=0.0019044, start=0.5..0.50069, final=0.50558..0.50835, crossing=5.5108e-09..5.6215e-09, settle6_ns=0.57149, tap7_mv=500.69, ratio_err7_pct=0.13833, out_err7_mv=-0.96695, settle7_ns=0.51576, tap8_mv=500, ratio_err8_pct=-0.0007464, out_err8_mv=0.0059713, settle8_ns=0.46084, tap9_mv=500, ratio_err9_pct=-0.00089195, out_err9_mv=0.0080277, idiv_ua=4.2239, settle9_ns=0.49376, ron_tap_kohm=15.307
   blk_divider ff_high_cold: tap6_mv=500, ratio_err6_pct=-0.00031625, out_err6_mv=0.0018975, start=0.5..0.50069, final=0.50556..0.50833, crossing=5.1013e-09..5.1075e-09, settle6_ns=0.057463, tap7_mv=500.69, ratio_err7_pct=0.13836, out_err7_mv=-0.9672, settle7_ns=0.054816, tap8_mv=500, ratio_err8_pct=-0.00067545, out_err8_mv=0.0054036, settle8_ns=0.051308, tap9_mv=500, ratio_err9_pct=-0.00078847, out_err9_mv=0.0070963, idiv_ua=5.4399, settle9_ns=0.05217, ron_tap_kohm=1.6045
   blk_divider ff_low_hot: tap6_mv=500, ratio_err6_pct=-0.00019184, out_err6_mv=0.0011511, start=0.5..0.50069, final=0.50555..0.50833, crossing=5.1588e-09..5.1772e-09, settle6_ns=0.12723, tap7_mv=500.69, ratio_err7_pct=0.13854, out_err7_mv=-0.96846, settle7_ns=0.11867, tap8_mv=500, ratio_err8_pct=-0.00046966, out_err8_mv=0.0037573, settle8_ns=0.10877, tap9_mv=500, ratio_err9_pct=-0.00057163, out_err9_mv=0.0051447, idiv_ua=6.6227, settle9_ns=0.11353, ron_tap_kohm=4.1633
   blk_divider tt_passives_bcs: tap6_mv=500, ratio_err6_pct=-0.00035028, out_err6_mv=0.0021017, start=0.5..0.50069, final=0.50555..0.50833, crossing=5.1517e-09..5.169e-09, settle6_ns=0.11896, tap7_mv=500.69, ratio_err7_pct=0.13832, out_err7_mv=-0.96692, settle7_ns=0.11156, tap8_mv=500, ratio_err8_pct=-0.00071527, out_err8_mv=0.0057222, settle8_ns=0.10168, tap9_mv=500, ratio_err9_pct=-0.00082199, out_err9_mv=0.007398, idiv_ua=5.786, settle9_ns=0.10531, ron_tap_kohm=3.777
   blk_divider tt_passives_wcs: tap6_mv=500, ratio_err6_pct=-0.0005409, out_err6_mv=0.0032454, start=0.49999..0.50069, final=0.50559..0.50836, crossing=5.1641e-09..5.1852e-09, settle6_ns=0.13516, tap7_mv=500.69, ratio_err7_pct=0.13801, out_err7_mv=-0.96477, settle7_ns=0.12415, tap8_mv=499.99, ratio_err8_pct=-0.0011012, out_err8_mv=0.0088098, settle8_ns=0.1141, tap9_mv=499.99, ratio_err9_pct=-0.0012617, out_err9_mv=0.011356, idiv_ua=3.6903, settle9_ns=0.11414, ron_tap_kohm=3.7238
   blk_divider tt: tap6_mv=500, ratio_err6_pct=-0.00044542, out_err6_mv=0.0026725, start=0.49999..0.50069, final=0.50557..0.50834, crossing=5.1578e-09..5.1757e-09, settle6_ns=0.12566, tap7_mv=500.69, ratio_err7_pct=0.13817, out_err7_mv=-0.96584, settle7_ns=0.11781, tap8_mv=500, ratio_err8_pct=-0.00090853, out_err8_mv=0.0072683, settle8_ns=0.10783, tap9_mv=500, ratio_err9_pct=-0.0010422, out_err9_mv=0.0093802, idiv_ua=4.5064, settle9_ns=0.10932, ron_tap_kohm=3.7503
   blk_divider ss_cold: tap6_mv=500, ratio_err6_pct=-0.0005908, out_err6_mv=0.0035448, start=0.49999..0.50069, final=0.5056..0.50837, crossing=6.1423e-09..6.4095e-09, settle6_ns=1.3595, tap7_mv=500.69, ratio_err7_pct=0.13794, out_err7_mv=-0.96425, settle7_ns=1.2197, tap8_mv=499.99, ratio_err8_pct=-0.0011896, out_err8_mv=0.0095167, settle8_ns=1.0923, tap9_mv=499.99, ratio_err9_pct=-0.0013578, out_err9_mv=0.012221, idiv_ua=3.4695, settle9_ns=1.1699, ron_tap_kohm=31.218
   blk_divider ff_hot: tap6_mv=500, ratio_err6_pct=-8.8629e-05, out_err6_mv=0.00053177, start=0.5..0.50069, final=0.50555..0.50833, crossing=5.1006e-09..5.1068e-09, settle6_ns=0.05685, tap7_mv=500.69, ratio_err7_pct=0.13869, out_err7_mv=-0.96951, settle7_ns=0.054202, tap8_mv=500, ratio_err8_pct=-0.0003003, out_err8_mv=0.0024024, settle8_ns=0.050603, tap9_mv=500, ratio_err9_pct=-0.00040026, out_err9_mv=0.0036023, idiv_ua=6.6226, settle9_ns=0.051916, ron_tap_kohm=1.5839
   blk_testmux ss_low_hot: vcmp_atest_low_uv=-0.17177, vcmp_atest_high_uv=1.7857, vcmp_normal_err_uv=1.7857, ron_normal_kohm=15.355, vcmp_test_err_uv=0.10533, tap_out_ignored_uv=0.19234, tap_out_err_uv=0.43821, test_on=2.2426e-08, test_off=6.3609e-08, test_on_ns=2.3762, test_off_ns=3.559, tap_settle=3.4736e-06, tap_out_settle_us=3.3635
   blk_testmux ff_high_cold: vcmp_atest_low_uv=-0.61303, vcmp_atest_high_uv=5.8537, vcmp_normal_err_uv=5.8537, ron_normal_kohm=1.5996, vcmp_test_err_uv=0.0098366, tap_out_ignored_uv=0.048501, tap_out_err_uv=0.40541, test_on=2.0304e-08, test_off=6.226e-08, test_on_ns=0.25421, test_off_ns=2.21, tap_settle=2.2022e-06, tap_out_settle_us=2.0921
   blk_testmux ff_low_hot: vcmp_atest_low_uv=-39.586, vcmp_atest_high_uv=124.93, vcmp_normal_err_uv=124.93, ron_normal_kohm=4.1349, vcmp_test_err_uv=0.069532, tap_out_ignored_uv=0.28608, tap_out_err_uv=0.33955, test_on=2.0633e-08, test_off=6.2628e-08, test_on_ns=0.58294, test_off_ns=2.5783, tap_settle=2.409e-06, tap_out_settle_us=2.2989
   blk_testmux tt_passives_bcs: vcmp_atest_low_uv=-0.48782, vcmp_atest_high_uv=1.3063, vcmp_normal_err_uv=1.3063, ron_normal_kohm=3.7488, vcmp_test_err_uv=-0.00063483, tap_out_ignored_uv=-0.0060701, tap_out_err_uv=-0.084454, test_on=2.0603e-08, test_off=6.2549e-08, test_on_ns=0.55283, test_off_ns=2.4992, tap_settle=2.3887e-06, tap_out_settle_us=2.2787
   blk_testmux tt_passives_wcs: vcmp_atest_low_uv=-0.48782, vcmp_atest_high_uv=1.3063, vcmp_normal_err_uv=1.3063, ron_normal_kohm=3.7488, vcmp_test_err_uv=-0.00063483, tap_out_ignored_uv=-0.0060701, tap_out_err_uv=-0.084454, test_on=2.07e-08, test_off=6.2976e-08, test_on_ns=0.64986, test_off_ns=2.9259, tap_settle=2.3894e-06, tap_out_settle_us=2.2793
   blk_testmux tt: vcmp_atest_low_uv=-0.48782, vcmp_atest_high_uv=1.3063, vcmp_normal_err_uv=1.3063, ron_normal_kohm=3.7488, vcmp_test_err_uv=-0.00063483, tap_out_ignored_uv=-0.0060701, tap_out_err_uv=-0.084454, test_on=2.0651e-08, test_off=6.2762e-08, test_on_ns=0.60133, test_off_ns=2.7119, tap_settle=2.3891e-06, tap_out_settle_us=2.279
   blk_testmux ss_cold: vcmp_atest_low_uv=-0.074609, vcmp_atest_high_uv=-0.059629, vcmp_normal_err_uv=-0.074609, ron_normal_kohm=32.125, vcmp_test_err_uv=-0.0034713, tap_out_ignored_uv=-0.021793, tap_out_err_uv=-0.20497, test_on=2.4155e-08, test_off=6.427e-08, test_on_ns=4.1049, test_off_ns=4.2203, tap_settle=5.2572e-06, tap_out_settle_us=5.1472
   blk_testmux ff_hot: vcmp_atest_low_uv=-37.915, vcmp_atest_high_uv=145.86, vcmp_normal_err_uv=145.86, ron_normal_kohm=1.5778, vcmp_test_err_uv=0.061144, tap_out_ignored_uv=0.45481, tap_out_err_uv=1.4959, test_on=2.01e-08, test_off=6.2274e-08, test_on_ns=0.04993, test_off_ns=2.2239, tap_settle=2.1996e-06, tap_out_settle_us=2.0896
   blk_push ss_low_hot: pen6=8, ipush6_ma=2.6792, pen7=9, ipush7_ma=2.7489, pen8=10, ipush8_ma=2.5781, pen9=14, ipush9_ma=2.618, ileak_ua=0.0028006, idrv_ua=0.00076815, iopen_ua=0.0028006, iforce_ma=2.805, istart=0.005752, istart_ma=5.752, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2005e-06..1.2006e-06, gate_rise=1.2505e-06..1.2507e-06, tprop_on_ns=0.468, tprop_off_ns=0.545, q1_charge=3.5653e-15, supply_charge=-1.4033e-10, output_charge=1.3993e-10, cq1_ff=3.3012, qdrv_pc=0.4062
   blk_push ff_high_cold: pen6=8, ipush6_ma=6.8833, pen7=9, ipush7_ma=7.3449, pen8=10, ipush8_ma=7.5318, pen9=14, ipush9_ma=9.3252, ileak_ua=0.00073357, idrv_ua=0.0033476, iopen_ua=0.00073357, iforce_ma=9.9913, istart=0.014402, istart_ma=14.402, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2003e-06..1.2003e-06, gate_rise=1.2503e-06..1.2503e-06, tprop_on_ns=0.211, tprop_off_ns=0.234, q1_charge=4.9465e-15, supply_charge=-4.9949e-10, output_charge=4.9895e-10, cq1_ff=3.7473, qdrv_pc=0.5455
   blk_push ff_low_hot: pen6=8, ipush6_ma=3.5487, pen7=9, ipush7_ma=3.5761, pen8=10, ipush8_ma=3.2849, pen9=14, ipush9_ma=3.2709, ileak_ua=0.041842, idrv_ua=0.038423, iopen_ua=0.041842, iforce_ma=3.5045, istart=0.0078715, istart_ma=7.8715, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2004e-06..1.2004e-06, gate_rise=1.2504e-06..1.2504e-06, tprop_on_ns=0.314, tprop_off_ns=0.348, q1_charge=3.8663e-15, supply_charge=-1.754e-10, output_charge=1.7494e-10, cq1_ff=3.5799, qdrv_pc=0.4603
   blk_push tt_passives_bcs: pen6=8, ipush6_ma=4.4956, pen7=9, ipush7_ma=4.7346, pen8=10, ipush8_ma=4.718, pen9=14, ipush9_ma=5.5063, ileak_ua=0.0005974, idrv_ua=0.0010088, iopen_ua=0.0005974, iforce_ma=5.8996, istart=0.0094861, istart_ma=9.4861, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2003e-06..1.2004e-06, gate_rise=1.2504e-06..1.2504e-06, tprop_on_ns=0.303, tprop_off_ns=0.345, q1_charge=4.212e-15, supply_charge=-2.9497e-10, output_charge=2.945e-10, cq1_ff=3.51, qdrv_pc=0.4703
   blk_push tt_passives_wcs: pen6=8, ipush6_ma=4.4956, pen7=9, ipush7_ma=4.7346, pen8=10, ipush8_ma=4.718, pen9=14, ipush9_ma=5.5063, ileak_ua=0.0005974, idrv_ua=0.0010088, iopen_ua=0.0005974, iforce_ma=5.8996, istart=0.0094861, istart_ma=9.4861, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2003e-06..1.2004e-06, gate_rise=1.2504e-06..1.2504e-06, tprop_on_ns=0.303, tprop_off_ns=0.345, q1_charge=4.212e-15, supply_charge=-2.9497e-10, output_charge=2.945e-10, cq1_ff=3.51, qdrv_pc=0.4703
   blk_push tt: pen6=8, ipush6_ma=4.4956, pen7=9, ipush7_ma=4.7346, pen8=10, ipush8_ma=4.718, pen9=14, ipush9_ma=5.5063, ileak_ua=0.0005974, idrv_ua=0.0010088, iopen_ua=0.0005974, iforce_ma=5.8996, istart=0.0094861, istart_ma=9.4861, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2003e-06..1.2004e-06, gate_rise=1.2504e-06..1.2504e-06, tprop_on_ns=0.303, tprop_off_ns=0.345, q1_charge=4.212e-15, supply_charge=-2.9497e-10, output_charge=2.945e-10, cq1_ff=3.51, qdrv_pc=0.4703
   blk_push ss_cold: pen6=8, ipush6_ma=2.999, pen7=9, ipush7_ma=3.1047, pen8=10, ipush8_ma=2.9442, pen9=14, ipush9_ma=3.0209, ileak_ua=1.718e-05, idrv_ua=0.00012289, iopen_ua=1.718e-05, iforce_ma=3.2367, istart=0.0063602, istart_ma=6.3602, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2005e-06..1.2006e-06, gate_rise=1.2505e-06..1.2507e-06, tprop_on_ns=0.463, tprop_off_ns=0.543, q1_charge=3.5443e-15, supply_charge=-1.6184e-10, output_charge=1.6145e-10, cq1_ff=3.2818, qdrv_pc=0.3983
   blk_push ff_hot: pen6=8, ipush6_ma=6.0645, pen7=9, ipush7_ma=6.4505, pen8=10, ipush8_ma=6.5895, pen9=14, ipush9_ma=8.1269, ileak_ua=0.043654, idrv_ua=0.046653, iopen_ua=0.043654, iforce_ma=8.7073, istart=0.012779, istart_ma=12.779, q1_rise=1.2001e-06, q1_fall=1.2501e-06, gate_fall=1.2003e-06..1.2003e-06, gate_rise=1.2503e-06..1.2503e-06, tprop_on_ns=0.226, tprop_off_ns=0.247, q1_charge=4.9278e-15, supply_charge=-4.3536e-10, output_charge=4.348e-10, cq1_ff=3.7332, qdrv_pc=0.5615
   blk_pull ss_low_hot: ipull6_ma=0.38093, ipull7_ma=0.39315, ipull8_ma=0.40285, ipull9_ma=0.41094, ileak_ua=0.00025932, idrv_ua=0.00010346, iopen_ua=0.00025932, q2_fall=5.094e-09, q2_rise=1.5101e-08, gate_rise=5.2542e-09, gate_fall=1.5299e-08, tprop_on_ns=0.16018, tprop_off_ns=0.19823, tprop_ns=0.19823, q2_charge=1.5294e-15, supply_charge=-1.2517e-14, cq2_ff=1.4161, qdrv_pc=0.012517
   blk_pull ff_high_cold: ipull6_ma=0.95352, ipull7_ma=1.0052, ipull8_ma=1.045, ipull9_ma=1.0765, ileak_ua=0.0001915, idrv_ua=0.00045143, iopen_ua=0.0001915, q2_fall=5.0764e-09, q2_rise=1.5079e-08, gate_rise=5.1465e-09, gate_fall=1.5164e-08, tprop_on_ns=0.070058, tprop_off_ns=0.08445, tprop_ns=0.08445, q2_charge=2.1756e-15, supply_charge=-1.6278e-14, cq2_ff=1.6482, qdrv_pc=0.016278
   blk_pull ff_low_hot: ipull6_ma=0.54569, ipull7_ma=0.57158, ipull8_ma=0.59182, ipull9_ma=0.60825, ileak_ua=0.0085374, idrv_ua=0.0063865, iopen_ua=0.0085374, q2_fall=5.0853e-09, q2_rise=1.5087e-08, gate_rise=5.1867e-09, gate_fall=1.5208e-08, tprop_on_ns=0.10144, tprop_off_ns=0.12113, tprop_ns=0.12113, q2_charge=1.695e-15, supply_charge=-1.3161e-14, cq2_ff=1.5694, qdrv_pc=0.013161
   blk_pull tt_passives_bcs: ipull6_ma=0.65318, ipull7_ma=0.67856, ipull8_ma=0.69804, ipull9_ma=0.71368, ileak_ua=0.00012314, idrv_ua=0.00012138, iopen_ua=0.00012314, q2_fall=5.0859e-09, q2_rise=1.5089e-08, gate_rise=5.185e-09, gate_fall=1.5212e-08, tprop_on_ns=0.09913, tprop_off_ns=0.12261, tprop_ns=0.12261, q2_charge=1.8114e-15, supply_charge=-1.4186e-14, cq2_ff=1.5095, qdrv_pc=0.014186
   blk_pull tt_passives_wcs: ipull6_ma=0.65318, ipull7_ma=0.67856, ipull8_ma=0.69804, ipull9_ma=0.71368, ileak_ua=0.00012314, idrv_ua=0.00012138, iopen_ua=0.00012314, q2_fall=5.0859e-09, q2_rise=1.5089e-08, gate_rise=5.185e-09, gate_fall=1.5212e-08, tprop_on_ns=0.09913, tprop_off_ns=0.12261, tprop_ns=0.12261, q2_charge=1.8114e-15, supply_charge=-1.4186e-14, cq2_ff=1.5095, qdrv_pc=0.014186
   blk_pull tt: ipull6_ma=0.65318, ipull7_ma=0.67856, ipull8_ma=0.69804, ipull9_ma=0.71368, ileak_ua=0.00012314, idrv_ua=0.00012138, iopen_ua=0.00012314, q2_fall=5.0859e-09, q2_rise=1.5089e-08, gate_rise=5.185e-09, gate_fall=1.5212e-08, tprop_on_ns=0.09913, tprop_off_ns=0.12261, tprop_ns=0.12261, q2_charge=1.8114e-15, supply_charge=-1.4186e-14, cq2_ff=1.5095, qdrv_pc=0.014186
   blk_pull ss_cold: ipull6_ma=0.42398, ipull7_ma=0.43514, ipull8_ma=0.44417, ipull9_ma=0.45186, ileak_ua=2.7263e-06, idrv_ua=1.2711e-05, iopen_ua=2.7263e-06, q2_fall=5.0947e-09, q2_rise=1.5103e-08, gate_rise=5.2561e-09, gate_fall=1.5303e-08, tprop_on_ns=0.16137, tprop_off_ns=0.19942, tprop_ns=0.19942, q2_charge=1.5392e-15, supply_charge=-1.2536e-14, cq2_ff=1.4252, qdrv_pc=0.012536
   blk_pull ff_hot: ipull6_ma=0.79041, ipull7_ma=0.84016, ipull8_ma=0.87914, ipull9_ma=0.91038, ileak_ua=0.0085373, idrv_ua=0.0077248, iopen_ua=0.0085373, q2_fall=5.0764e-09, q2_rise=1.5079e-08, gate_rise=5.15e-09, gate_fall=1.5167e-08, tprop_on_ns=0.073659, tprop_off_ns=0.08878, tprop_ns=0.08878, q2_charge=2.1787e-15, supply_charge=-1.6586e-14, cq2_ff=1.6505, qdrv_pc=0.016586
   blk_decap ss_low_hot: v1=0.017133, v2=0.071376, cdecap_pf=1106.1
   blk_decap ff_high_cold: v1=0.020941, v2=0.08724, cdecap_pf=905
   blk_decap ff_low_hot: v1=0.020935, v2=0.087213, cdecap_pf=905.28
   blk_decap tt_passives_bcs: v1=0.020939, v2=0.087231, cdecap_pf=905.08
   blk_decap tt_passives_wcs: v1=0.017137, v2=0.071392, cdecap_pf=1105.9
   blk_decap tt: v1=0.018848, v2=0.078521, cdecap_pf=1005.5
   blk_decap ss_cold: v1=0.017139, v2=0.071398, cdecap_pf=1105.8
   blk_decap ff_hot: v1=0.020935, v2=0.087213, cdecap_pf=905.28
   row detector_trip, met: 1.0497 mV (at least -5, at most 5) at ff_hot; 8 values from -0.2873 to 1.0497
   row divider_ratio6, met on the schematic: -0.000590803 % (at least -0.5, at most 0.5) at ss_cold; 8 values from -0.0005908 to -8.8629e-05
   row divider_ratio7, met on the schematic: 0.138693 % (at least -0.5, at most 0.5) at ff_hot; 8 values from 0.13794 to 0.13869
   row divider_ratio8, met on the schematic: -0.00118957 % (at least -0.5, at most 0.5) at ss_cold; 8 values from -0.0011896 to -0.0003003
   row divider_ratio9, met on the schematic: -0.00135782 % (at least -0.5, at most 0.5) at ss_cold; 8 values from -0.0013578 to -0.00040026
   row tap_out_error, met on the schematic: 1.49589 uV (at least -250, at most 250) at ff_hot; 8 values from -0.20497 to 1.4959
   row tap_out_settle, met on the schematic: 5.14718 us (at most 10) at ss_cold; 8 values from 2.0896 to 5.1472
   row crossing_period, missed: 9.609 ns (at least 1, at most 8) at ss_cold; 8 values from 2.3455 to 9.609, 2 outside
   row crossing_deadzone, met: 4.3828 mV (at least 3, at most 20) at ss_cold; 8 values from 4.3828 to 9.9497
   row crossing_push, met on the schematic: 2.618 mA (at least 2.6) at ss_low_hot; 8 values from 2.618 to 9.3252
   row crossing_pull6, met on the schematic: 0.380925 mA (at least 0.3, at most 4) at ss_low_hot; 8 values from 0.38093 to 0.95352
   row crossing_pull7, met on the schematic: 0.393145 mA (at least 0.3, at most 4) at ss_low_hot; 8 values from 0.39315 to 1.0052
   row crossing_pull8, met on the schematic: 0.402847 mA (at least 0.3, at most 4) at ss_low_hot; 8 values from 0.40285 to 1.045
   row crossing_pull9, met on the schematic: 0.410938 mA (at least 0.3, at most 4) at ss_low_hot; 8 values from 0.41094 to 1.0765
   row crossing_tap_settle6, met on the schematic: 1.3595 ns (at most 2) at ss_cold; 8 values from 0.05685 to 1.3595
   row crossing_tap_settle7, met on the schematic: 1.21975 ns (at most 2) at ss_cold; 8 values from 0.054202 to 1.2197
   row crossing_tap_settle8, met on the schematic: 1.09235 ns (at most 2) at ss_cold; 8 values from 0.050603 to 1.0923
   row crossing_tap_settle9, met on the schematic: 1.16994 ns (at most 2) at ss_cold; 8 values from 0.051916 to 1.1699
   row crossing_tap_switch, met on the schematic: 31.2176 kOhm (at most 40) at ss_cold; 8 values from 1.5839 to 31.218
   row crossing_mux_switch, met on the schematic: 32.1254 kOhm (at most 40) at ss_cold; 8 values from 1.5778 to 32.125
   row crossing_mux_normal, met on the schematic: 145.861 uV (at least -250, at most 250) at ff_hot; 8 values from -0.074609 to 145.86
   row crossing_mux_test, met on the schematic: 0.105333 uV (at least -250, at most 250) at ss_low_hot; 8 values from -0.0034713 to 0.10533
   row crossing_mux_tap_out, met on the schematic: 1.49589 uV (at least -250, at most 250) at ff_hot; 8 values from -0.20497 to 1.4959
   row crossing_decap, met on the schematic: 904.9976 pF (at least 900) at ff_high_cold; 8 values from 905 to 1106.1
   Not a sign-off. Schematic of divider, testmux, push, pull, decap; runs in build/crossings/blocks/spec

Rows, startup
~~~~~~~~~~~~~~~~

.. csv-table::
   :header-rows: 1

   row,where,value,unit,netlist
   startup_peak,ff_high_cold code=9.0 load_ma=0.0,0.922995,V,schematic
   startup_settle,ff_high_cold code=9.0 load_ma=0.0,0.0,ns,schematic
   startup_oscillator,ff_high_cold code=9.0 load_ma=0.0,1.0,,schematic
   crossing_startup_peak,ff_high_cold code=9.0 load_ma=0.0,0.922995,V,schematic

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Highest output during start-up | at most 1 | 0.923 | V | ff_high_cold code=9.0 load_ma=0.0 | 0.923 | 0.923 | met on the schematic |
   | From the supply crossing 1.08 V until the output stays within 30 mV of its code | at most 1000 | 0 | ns | ff_high_cold code=9.0 load_ma=0.0 | 0 | 0 | met on the schematic |
   | Ring oscillator running after start-up (1 when it completes two periods in the last 100 ns) | at least 1 | 1 |  | ff_high_cold code=9.0 load_ma=0.0 | 1 | 1 | met on the schematic |
   | Highest output during start-up, 0.9 V code, no load | at most 0.97 | 0.923 | V | ff_high_cold code=9.0 load_ma=0.0 | 0.923 | 0.923 | met on the schematic |

Figures, startup
~~~~~~~~~~~~~~~~~~~

::

   startup ff_high_cold code=9.0 load_ma=0.0: peak_v=0.923, supply_ok=8.1818e-07, ring_edges=1.9062e-06, settle_ns=0, osc_running=1
   row startup_peak, met on the schematic: 0.922995 V (at most 1) at ff_high_cold code=9.0 load_ma=0.0
   row startup_settle, met on the schematic: 0 ns (at most 1000) at ff_high_cold code=9.0 load_ma=0.0
   row startup_oscillator, met on the schematic: 1 (at least 1) at ff_high_cold code=9.0 load_ma=0.0
   row crossing_startup_peak, met on the schematic: 0.922995 V (at most 0.97) at ff_high_cold code=9.0 load_ma=0.0
   Not a sign-off. Schematic of divider, testmux, push, pull, decap; runs in build/crossings/startup/spec

