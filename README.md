# cento-rail

cento-rail is a fully digital push-pull linear regulator, a hard macro for IHP
SG13G2. It holds a near-threshold core rail at 0.6, 0.7, 0.8 or 0.9 V, within
30 mV at 2 mA, from a 1.08 to 1.32 V supply over 0 to 85 °C. The loop has no
amplifier and no bias current. A delay-line detector compares the divided
output with a 0.5 V reference once per period of its own ring oscillator and
sets two bits. Q1 switches binary-weighted push PMOS groups and Q2 switches a
pull NMOS, and with Q1 low and Q2 high both are off (HOLD). A serial test
register lets a production tester open the loop, force the push, drive the
detector from a test pin and read the divided tap.

```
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
```

The detector's reference line is a VREF-starved cell followed by inverters,
closed on itself as the ring. Each ring edge launches an identical comparison
line gated by VCMP and a second VREF line with a slightly heavier starved node.
One flop samples the comparison edge on the first reference tap (C1), the other
on the later tap (C2). The gap between C1 and C2 is a fixed fraction of the
starved delay, so the dead zone follows I/gm of the starving device. The push
trips at the code and the dead zone lies above it. The detector is drawn by
`layout/detector.py` (30.41 by 30.36 µm, 923 µm²), and every bench of the
regulator simulates its extracted netlist (capacitance only). Each starving
PMOS and first inverter is drawn as two fingers, and the three lines share
eight columns in the order dummy, reference, comparison, gap, gap,
comparison, reference, dummy.

![detector layout](doc/detector_layout.png)

## Results

The figures below come from `.ci/run` on a clean clone of commit 369c00b
with an empty HOME and nothing beside the clone (`make test`, which runs the
unit tests and then `signoff run` on `signoff/detector.toml` and
`signoff/regulator.toml`). The detector ended SIGNOFF PASS. The regulator
ended SIGNOFF OPEN, because the model's ripple at tt and the 0.9 V code
disagrees with the transistors by 26.5 % against the 20 % limit, which stands
in `signoff/pending`. Every planted fault was caught, and the run took 24 min
13 s of wall time on 8 cores. Every loop figure is from the regulator's
schematic with the extracted detector in place. The offset and trip rows are
on the detector alone. The datasheet, `doc/datasheet.rst`, lists every row
with its figure at each corner. That run held the offset rows at tt alone.
They are now held at tt, ss_cold and ff_hot, since the specification names
no corner for them, and their ss_cold and ff_hot figures below are from `make
offset-corners` on commit 4b8e7ba.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| mean error, 0.6 / 0.7 / 0.8 / 0.9 V codes, 2 mA | ±30 mV | −1.2 / −2.9 / −2.4 / −0.3 mV | −6.6 / −5.4 / −9.3 / −6.6 mV | −1.9 / −1.3 / −1.1 / +3.2 mV | schematic, extracted detector | met |
| ripple, 0.6 / 0.9 V codes | 100 mV (stretch 60) | 32.6 / 27.8 mV | 45.0 / 40.4 mV | 26.5 / 37.3 mV | schematic, extracted detector | met, stretch met |
| droop, 0.6 / 0.9 V codes, 0.2 to 2 mA in 1 ns | 120 mV | 21.4 / 27.7 mV | 46.5 / 39.9 mV | 15.8 / 18.6 mV | schematic, extracted detector | met |
| recovery within 30 mV, 0.6 / 0.9 V codes, step at 0.6 µs | 200 ns | 0 / 0 ns | 0 / 0 ns | 0 / 0 ns | schematic, extracted detector | met |
| quiescent current, 0.9 V code, no load, one whole push cycle | 50 µA (stretch 25) | 41.2 µA over 1.84 µs | | | schematic, extracted detector | met, stretch missed |
| offset sigma at VCMP, 30 samples | 5 mV | 3.79 mV | 2.53 mV | 5.74 mV | extracted detector alone | missed at ff_hot, pending |
| start-up peak, codes 0.6 / 0.9 V, 0 and 2 mA | 1.0 V | 0.634, 0.616 / 0.917, 0.922 V | 0.646, 0.616 / 0.940, 0.912 V | 0.623, 0.615 / 0.922, 0.922 V | schematic, extracted detector | met |
| start-up settle from VDD at 1.08 V, read to 1 µs after it, same points | 1000 ns | 17, 63 / 0, 37 ns | 460, 160 / 92, 107 ns | 0, 30 / 0, 15 ns | schematic, extracted detector | met |
| oscillator running after start-up | 1 | 1 | 1 | 1 | schematic, extracted detector | met |
| dead zone through the test mode | 3 to 20 mV | 7.21 mV | 5.20 mV | 10.37 mV | schematic, extracted detector | met |
| test mode against direct probe | ±2 mV | +0.06 mV | +0.16 mV | +0.82 mV | schematic, extracted detector | met |
| model ripple against transistors, 0.6 / 0.9 V codes | ±20 % | +2.1 / +26.5 % | | | model and schematic, extracted detector | missed at 0.9 V, pending |
| test logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | RTL in Icarus | met |
| routed test register: violations, setup and hold slack at the slow corner, at the fast corner (5 % derate) | 0, ≥ 0 ns | 0; 2.18, 0.290 ns; 2.65, 0.122 ns | | | routed by the stock flow | met |
| start-up of the complete regulator, TRST_N on its pull-down (own rows) | 1.0 V, every mode line low | 0.919 V, mode lines low | | | schematic, extracted detector | met |
| output peak with TAP_OUT set (own row) | 1.0 V | 0.913 V | | | schematic, extracted detector | met |
| ATEST under TAP_OUT, error and settling to 1 mV with 10 pF (own rows) | ±250 µV, 10 µs | −0.08 µV, 2.28 µs | −0.21 µV, 5.15 µs | +1.50 µV, 2.09 µs | test mux schematic | met |
| detector trip point at VCMP against VREF (own row) | ±5 mV | −0.11 mV | −0.26 mV | +1.05 mV | extracted detector alone | met |
| tap ratio error, 0.6 / 0.7 / 0.8 / 0.9 V codes (own rows) | ±0.5 % | 0.000 / +0.138 / −0.001 / −0.001 % | −0.001 / +0.138 / −0.001 / −0.001 % | 0.000 / +0.139 / 0.000 / 0.000 % | divider schematic | met |
| model dead zone at VCMP, 0.6 / 0.9 V codes (own row) | 3 to 20 mV | 7.34 / 7.07 mV | 4.87 / 4.78 mV | 10.73 / 10.28 mV | model | met |
| model ripple, error and droop, response margin (own rows) | as the transistor rows, margin ≥ 0 | see the datasheet | | | model | met |

The planted faults are a divider decoder with two selects swapped (caught by
divider_ratio6), a starving PMOS finger drawn narrow (caught by LVS of the
detector), READ_SEL decoded from the TAP_OUT bit (caught by the logic bench)
and the gap line's drain load drawn 0.76 µm wide in place of 0.28 µm (caught
by model_deadzone). Each was caught in the CI run above. On its block bench a
patched copy reads a dead zone of 22.6 mV at ff_hot against 9.95 mV
(`signoff sim` of blk_detector on a patched copy of commit 4b8e7ba).

The ring period is 4.02 ns at tt, 9.61 ns at ss_cold and 2.78 ns at ff_hot
(regulation bench). At 2 mA the output swings from 14.1 to 20.4 mV below the
code to 13.7 to 16.3 mV above it at tt, and from 14.7 to 18.4 mV below to 11.0
to 22.3 mV above it at ff_hot. At ss_cold it reaches 25.7 to 29.1 mV below the
code, outside the ±25 mV design target, which stays listed with its attempts.
The ripple and the swing are read over the regulation bench's 1 µs window. At
tt and the 0.9 V code the push at times stays on for one ring period longer,
which widens the swing beyond the tabulated figure. With a 0.1 ns maximum step
in place of 0.5 ns the same window reads 42.5 mV, from 20.5 mV below to
22.0 mV above the code (schematic with the extracted detector, `signoff sim`
of a scratch copy of the regulation bench at tt on commit 7327f40).

The offset sigma at tt is 3.79 mV extracted against 3.48 mV on the schematic
(30 samples each), within the 4.1 mV design target. `make offset-corners`
records 2.53 mV at ss_cold and 5.74 mV at ff_hot on the extracted detector.
The ff_hot figure misses the specification's 5 mV and stands in
`signoff/pending` under both offset rows, with its attempts. Without
load the push acts in bursts, one every 1.84 µs at tt, and the quiescent
figure averages one whole such cycle. The ring period at ss_cold is 9.61 ns
against the 8 ns design budget (listed). The schematic figures are from
`signoff sim` runs at single corners.

The drawn detector passes the kit's KLayout DRC and LVS. Because its offset
row is missed at ff_hot, `signoff run signoff/detector.toml` ends SIGNOFF OPEN
with that row pending. On its block bench the extracted detector gives a
period of 4.03, 9.61 and 2.78 ns, a trip point of −0.11, −0.26 and +1.05 mV
and a dead zone of 6.60, 4.38 and 9.95 mV at tt, ss_cold and ff_hot, and
draws 35.9 µA at tt with VCMP at VREF. The schematic gives 3.13, 7.34 and
2.22 ns, −1.45, −1.42 and −0.86 mV, 7.02, 4.45 and 9.98 mV and 33.5 µA
(`signoff sim` of blk_detector on commit 4b8e7ba, and with `--schematic` on
a scratch copy of its schematic).

Each block's shortest bench also runs outside CI at five crossings of the
ranges (`make crossings` on commit e567602, record in `doc/crossings.rst`,
extracted detector). Every block meets its budget there except the ring
period, which is 8.97 ns at ss, 1.08 V, 85 °C and 9.61 ns at ss_cold against
8 ns (listed). The push gives 2.62 mA at the 0.9 V code at ss, 1.08 V, 85 °C
against 2.6 mA. The start-up peak at ff, 1.32 V, 0 °C is 0.923 V. The
regulation bench at ss, 1.08 V, 85 °C and the 0.9 V code gives an error of
−10.3 mV and a ripple of 35.0 mV, with the lowest output 28.7 mV below the
code (`signoff sim benches/crossings.toml regulation --corner ss_low_hot --at
code=9` on commit 2cfc47e).

The regulation bench was also run at other loads in a scratch copy with its
2 mA load made a parameter (commit 2cfc47e, extracted detector, outside CI):

| corner, code, load | mean error | ripple | lowest, highest from the code |
|---|---|---|---|
| tt, 0.9 V, 0.5 mA | +8.4 mV | 38.4 mV | −8.0, +30.4 mV |
| ss_cold, 0.6 V, 1 mA | +4.1 mV | 55.6 mV | −22.4, +33.2 mV |
| ff_hot, 0.9 V, 3 mA | −1.8 mV | 48.1 mV | −24.1, +23.9 mV |

Each meets the error and ripple limits. At light load the output rests
higher, in the dead zone above the code, as the architecture expects. An unloaded start-up at ff_hot past two push
events (`signoff sim signoff/regulator.toml startup_unloaded --corner ff_hot`
on commit ccebf78, extracted detector, outside CI) settles at once and stays
between 2.4 and 6.6 mV above the code after settling, and 14.3 mV above it at
most.

Run time of each bench in that CI run, one thread a run except the model
bench, which runs two ngspice processes of its own (wall time of each run,
from its files):

| bench | runs | longest run | all runs |
|---|---|---|---|
| regulation | 12 | 284 s | 2091 s |
| startup | 12 | 271 s | 1844 s |
| loadstep | 6 | 173 s | 705 s |
| model | 3 | 374 s | 697 s |
| quiescent | 1 | 586 s | 586 s |
| startup_reset | 1 | 381 s | 381 s |
| deadzone | 3 | 188 s | 372 s |
| offset (regulator) | 30 | 13 s | 361 s |
| blk_detector | 3 | 134 s | 293 s |
| flow | 1 | 96 s | 96 s |
| tap_out | 1 | 62 s | 62 s |
| blk_divider, blk_testmux | 6 | 4 s | 15 s |
| logic | 1 | under 1 s | under 1 s |

The planted faults took 297 s more.

## Running it

Two commands do all the set-up on a fresh machine of this kind (Debian with
ngspice 45, Icarus Verilog, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`):

| command | what it does |
|---|---|
| `make regulation` | builds the test logic and the detector's layout, then runs the regulation bench at tt for every code and prints its figures |
| `make test` | builds everything from source, runs the unit tests, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` |
| `make model-profiles` | runs the model bench at the three CI corners and then the model over three long load profiles, and rewrites `doc/model_profiles.rst` (outside CI, about 8 minutes on 2 cores) |
| `make crossings` | runs every block bench at the five crossings and the CI corners, and the start-up bench at ff, 1.32 V, 0 °C, and rewrites `doc/crossings.rst` (outside CI, about 10 minutes on 2 cores) |
| `make offset-corners` | runs 30 fixed-seed samples of the offset bench on the extracted detector at tt, ss_cold and ff_hot, and rewrites `doc/offset_corners.rst` (outside CI, about 10 minutes on 3 cores) |
| `make logic` | runs the test register's self-checking bench and its reset test in Icarus |
| `make flow` | takes the test register through the stock OpenROAD flow in `build/flow` and times it at the slow and fast corners |
| `make plots` | reruns the load step, start-up and dead-zone benches at the CI corners and redraws the datasheet's plots |

`.ci/run` installs what is missing (make, Python, Icarus Verilog, ngspice,
and the klayout and numpy Python modules), checks that OpenROAD, Yosys,
OpenSTA, KLayout and OpenROAD-flow-scripts are on the machine, and runs
`make test` with an empty HOME.

The project needs `signoff`, the sign-off command installed on the machine. It
runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to
the specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`,
with its figure and reason.

## Files

| folder | holds |
|---|---|
| cells/ | one SPICE subcircuit per block, and regulator_core and regulator |
| rtl/ | the test register and its d_cosim wrapper |
| tb/ | the test register's self-checking bench around a model of the core, its reset test, and the script that runs both |
| flow/ | the OpenROAD-flow-scripts configuration and constraints of the test register, and the script that runs and times it |
| model/ | the Python model of output error, its command bench and its load profiles, described in `doc/model.rst` |
| benches/ | ngspice benches, block benches in benches/blocks/, shared pin fragments in benches/include/, the crossings configuration |
| layout/ | the klayout.db script of the detector and the script of its picture |
| signoff/ | the configurations of the regulator and the drawn detector, the locked limits copies and the pending list |
| tests/ | unit tests and their cases, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design notes, the crossings record, the plots and their scripts |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VOUT | output | regulated rail, 1 nF of cap_cmim |
| VREF | input | 0.5 V reference, from a 10 kOhm source |
| CODE1, CODE0 | input | 00 0.6 V, 01 0.7 V, 10 0.8 V, 11 0.9 V |
| PEN3 to PEN0 | input | push groups of 8, 4, 2 and 1 units; fixed per code as below |
| ATEST | analog | test pin |
| TCK, TDI, TEN | input | serial test register |
| TRST_N | input | must be low through the supply ramp and in normal use; on-chip pull-down of about 210 kOhm |
| TDO | output | shift data with TEN high, synchronised Q1 or Q2 with TEN low |

| code | PEN3..PEN0 | push units |
|---|---|---|
| 0.6 V | 1000 | 8 |
| 0.7 V | 1001 | 9 |
| 0.8 V | 1010 | 10 |
| 0.9 V | 1110 | 14 |
