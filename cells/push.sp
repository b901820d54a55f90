.subckt push VDD VSS VOUT Q1 PEN3 PEN2 PEN1 PEN0 LOOP_OPEN FORCE_PUSH

* local complements
xlon LOOP_OPEN_B LOOP_OPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static input, small
xlop LOOP_OPEN_B LOOP_OPEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ static input, small
xpen0n PEN0_B PEN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static input, small
xpen0p PEN0_B PEN0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ static input, small
xpen1n PEN1_B PEN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static input, small
xpen1p PEN1_B PEN1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ static input, small
xpen2n PEN2_B PEN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static input, small
xpen2p PEN2_B PEN2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ static input, small
xpen3n PEN3_B PEN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static input, small
xpen3p PEN3_B PEN3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ static input, small

* enable, low when (Q1 and loop closed) or forced
xenq ENABLE_B Q1 EN_MID VSS sg13_lv_nmos w=0.8u l=0.13u $ Q1 sees about 3.3 fF in all
xenl EN_MID LOOP_OPEN_B VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ series pair with Q1
xenf ENABLE_B FORCE_PUSH VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ force path is not timed
xepq ENABLE_B Q1 EN_TOP VDD sg13_lv_pmos w=1.0u l=0.13u $ Q1 sees about 3.3 fF in all
xepl ENABLE_B LOOP_OPEN_B EN_TOP VDD sg13_lv_pmos w=1.0u l=0.13u $ parallel pair with Q1
xepf EN_TOP FORCE_PUSH VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ series device, twice the pair

* group 0, one unit
xg0n GATE0_B ENABLE_B VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ gating nor, light load
xg0m GATE0_B PEN0_B VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ gating nor, light load
xg0t G0_MID PEN0_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static input at the rail end
xg0p GATE0_B ENABLE_B G0_MID VDD sg13_lv_pmos w=0.6u l=0.13u $ switching input at the output end
xd0n GATE0 GATE0_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ driver, one unit gate
xd0p GATE0 GATE0_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ driver, one unit gate
xu0a VDD VOUT GATE0 push_unit

* group 1, two units
xg1n GATE1_B ENABLE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ gating nor, scaled with driver
xg1m GATE1_B PEN1_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ gating nor, scaled with driver
xg1t G1_MID PEN1_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ static input at the rail end
xg1p GATE1_B ENABLE_B G1_MID VDD sg13_lv_pmos w=0.8u l=0.13u $ switching input at the output end
xd1n GATE1 GATE1_B VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ driver, two unit gates
xd1p GATE1 GATE1_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ driver, two unit gates
xu1a VDD VOUT GATE1 push_unit
xu1b VDD VOUT GATE1 push_unit

* group 2, four units
xg2n GATE2_B ENABLE_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ gating nor, scaled with driver
xg2m GATE2_B PEN2_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ gating nor, scaled with driver
xg2t G2_MID PEN2_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ static input at the rail end
xg2p GATE2_B ENABLE_B G2_MID VDD sg13_lv_pmos w=1.2u l=0.13u $ switching input at the output end
xd2n GATE2 GATE2_B VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ driver, four unit gates
xd2p GATE2 GATE2_B VDD VDD sg13_lv_pmos w=4.0u l=0.13u $ driver, four unit gates
xu2a VDD VOUT GATE2 push_unit
xu2b VDD VOUT GATE2 push_unit
xu2c VDD VOUT GATE2 push_unit
xu2d VDD VOUT GATE2 push_unit

* group 3, eight units
xg3n GATE3_B ENABLE_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ gating nor, scaled with driver
xg3m GATE3_B PEN3_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ gating nor, scaled with driver
xg3t G3_MID PEN3_B VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ static input at the rail end
xg3p GATE3_B ENABLE_B G3_MID VDD sg13_lv_pmos w=2.0u l=0.13u $ switching input at the output end
xd3n GATE3 GATE3_B VSS VSS sg13_lv_nmos w=3.2u l=0.13u $ driver, eight unit gates
xd3p GATE3 GATE3_B VDD VDD sg13_lv_pmos w=8.0u l=0.13u $ driver, eight unit gates
xu3a VDD VOUT GATE3 push_unit
xu3b VDD VOUT GATE3 push_unit
xu3c VDD VOUT GATE3 push_unit
xu3d VDD VOUT GATE3 push_unit
xu3e VDD VOUT GATE3 push_unit
xu3f VDD VOUT GATE3 push_unit
xu3g VDD VOUT GATE3 push_unit
xu3h VDD VOUT GATE3 push_unit

.ends push

* push unit
* The width sets the push current of every code. At the 0.9 V code the unit
* sees 0.18 V at ss, 1.08 V, 85 C and 0.42 V at ff_hot, and its current spreads
* 3.1 times between them at 0.3 um length against 3.3 times at 0.2 um. The
* longer unit reaches 2.6 mA at the weak corner with 8.1 mA at ff_hot, where a
* 0.2 um unit would need 8.7 mA and lift the ff_hot limit cycle.
.subckt push_unit VDD VOUT GATE
xp VOUT GATE VDD VDD sg13_lv_pmos w=7.6u l=0.3u ng=2 $ 2.6 mA from 14 units at ss, 1.08 V, 85 C, 0.9 V code
.ends push_unit
