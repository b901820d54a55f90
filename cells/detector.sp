.subckt detector VDD VSS VREF VCMP Q1 Q2

* reference line, closed as the ring
xref LAUNCH REF_SLOW VREF_IN VDD VSS starved_cell
xref1 REF_SLOW REF_MID VDD VSS first_inverter
xref2 REF_MID C1 VDD VSS clock_inverter
xref3 REF_MID RING1 VDD VSS detector_inverter
xring1p RING2 RING1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same load as a flop input
xring1n RING2 RING1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same load as a flop input
xring2 RING2 RING3 VDD VSS slow_inverter
xring3 RING3 RING4 VDD VSS slow_inverter
xring4p LAUNCH RING4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ sharp launch edge, drives three cells
xring4n LAUNCH RING4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ sharp launch edge, drives three cells

* comparison line
xcmp LAUNCH CMP_SLOW VCMP VDD VSS starved_cell
xcmp1 CMP_SLOW CMP_MID VDD VSS first_inverter
xcmp2 CMP_MID D1 VDD VSS detector_inverter
xcmp3 CMP_MID D2 VDD VSS detector_inverter

* gap line to C2
* The extra drain on the starved node makes the C1 to C2 gap a fixed fraction of the
* starved delay, so the dead zone follows I/gm of the starving device.
xgap LAUNCH GAP_SLOW VREF_IN VDD VSS starved_cell
xgapload GAP_SLOW VSS VSS VSS sg13_lv_nmos w=0.28u l=0.13u $ drain only, 7 mV dead zone at tt
xgap1 GAP_SLOW GAP_MID VDD VSS first_inverter
xgap2 GAP_MID C2 VDD VSS clock_inverter
xgap3 GAP_MID GAP_SPARE VDD VSS detector_inverter
xsparep VDD GAP_SPARE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same load as a flop input
xsparen VSS GAP_SPARE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ same load as a flop input

* data pins match the clock pins
* The data load also delays D1 and D2 by the flops' sampling aperture, which puts
* the push trip at VREF.
xd1p VDD D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clock pin has two more gates
xd1n VSS D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ clock pin has two more gates
xd1a VSS D1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u $ aperture, trip -1.5, -1.4, -0.9 mV at tt, ss_cold, ff_hot
xd2p VDD D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ clock pin has two more gates
xd2n VSS D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ clock pin has two more gates
xd2a VSS D2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u $ aperture, same as D1

* flip-flops
xflop1 D1 C1 Q1 VDD VSS tspc_flop
xflop2 D2 C2 Q2 VDD VSS tspc_flop

* control gates
* The series resistor slows VREF_IN like a tap of the divider. With the starving
* gates as most of each node's capacitance the trip hardly depends on it (ff_hot,
* 50 kOhm tap, minimum clock taps: 1 mV lower at this length than at 4 um), so it
* is kept.
xrref VREF VREF_IN VSS rhigh w=0.5u l=14u $ 45.7 kOhm at tt, 55.7 kOhm with the pin
* The starving gates carry most of the control capacitance, so the decoupling is
* small and VCMP keeps the old 2.7 um2 of gate that the tap time constant allows.
xdecref VSS VREF_IN VSS VSS sg13_lv_pmos w=0.3u l=0.5u $ grounded pmos, about 2 fF
xdeccmp VSS VCMP VSS VSS sg13_lv_pmos w=0.3u l=0.5u $ grounded pmos, about 2 fF
.ends detector

.subckt starved_cell IN OUT CTRL VDD VSS
xstarvea OUT CTRL VDD VDD sg13_lv_pmos w=0.46u l=2.8u $ one of two fingers, 2.6 um2 in all, wide against the width error
xstarveb OUT CTRL VDD VDD sg13_lv_pmos w=0.46u l=2.8u $ one of two fingers, 2.1 uA in all at tt
xpull OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.2u $ overrides the starving current, low mismatch
xload VDD OUT VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ trims the starved delay
.ends starved_cell

* The first inverter of each line reads the slow starved ramp, so its threshold
* mismatch turns straight into trip-point offset. A strong PMOS and a weak NMOS
* put the threshold high, where the ramp has gained more delay per mV of VCMP, and
* the PMOS then sets the mismatch with its lower Vt spread.
.subckt first_inverter IN OUT VDD VSS
xpa OUT IN VDD VDD sg13_lv_pmos w=0.36u l=0.18u $ one of two fingers, strong, wider than minimum against the width error
xpb OUT IN VDD VDD sg13_lv_pmos w=0.36u l=0.18u $ one of two fingers, strong, wider than minimum against the width error
xna OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.96u $ one of two fingers, weak, raises the threshold
xnb OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.96u $ one of two fingers, weak, raises the threshold
.ends first_inverter

* The flop's clock pin is about twice as sensitive to its load as the data pin,
* so with the drawn C and D wiring equal a minimum clock tap moved the
* extracted trip to +8.6 mV at ff_hot. A sharper clock edge holds it near VREF.
.subckt clock_inverter IN OUT VDD VSS
xp OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ twice minimum, a sharp clock edge
xn OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ twice minimum, a sharp clock edge
.ends clock_inverter

.subckt detector_inverter IN OUT VDD VSS
xp OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, lowest energy
xn OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, lowest energy
.ends detector_inverter

* The long channel adds delay outside the starved cell, which spreads less over
* the corners than the starved delay, so the ss_cold period stays near 7.3 ns.
.subckt slow_inverter IN OUT VDD VSS
xp OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.6u $ ring period 7.3 ns at ss_cold, 9.6 ns drawn
xn OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ ring period 7.3 ns at ss_cold, 9.6 ns drawn
.ends slow_inverter

* true single-phase flop, rising edge
* The ring never stops, so the dynamic nodes are refreshed every period.
.subckt tspc_flop D CLK Q VDD VSS
xp1 N1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xp2 X CLK N1 VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xn1 X D VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xp3 Y CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xn2 Y X N2 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xn3 N2 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xp4 QB Y VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum
xn4 QB CLK N3 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xn5 N3 Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpo Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ drives about 10 fF of gating and wire
xno Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ drives about 10 fF of gating and wire
.ends tspc_flop
