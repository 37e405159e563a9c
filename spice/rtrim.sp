.subckt rtrim VDD VSS RTOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* RESISTOR CHAIN
* Every strip is the same 2 um x 3.25 um unit, R_unit = 455 ohm at tt 27 C, so that the
* layout can interdigitate them. The 3.25 um length sets the untrimmed mid code 3% under
* 10 uA at tt, so that fast MOS with low rppd at 125 C stays inside 40% untrimmed. The trim
* segments sit at the VSS end, where the switches get the most gate drive; the base sits
* above them up to RTOP. R(16) = 37 R_unit + 16 Ron0, so R_lsb is 1.35% of R(16).

* bit 0: half a unit
XRbit0_1 tap1 VSS VSS rppd w=2u l=3.25u b=0 ; 2 units in parallel: bit 0
XRbit0_2 tap1 VSS VSS rppd w=2u l=3.25u b=0

* bit 1: one unit
XRbit1_1 tap2 tap1 VSS rppd w=2u l=3.25u b=0 ; 1 unit: bit 1

* bit 2: 2 units
XRbit2_1 tap3 bit2_1 VSS rppd w=2u l=3.25u b=0 ; 2 units in series: bit 2
XRbit2_2 bit2_1 tap2 VSS rppd w=2u l=3.25u b=0

* bit 3: 4 units
XRbit3_1 tap4 bit3_1 VSS rppd w=2u l=3.25u b=0 ; 4 units in series: bit 3
XRbit3_2 bit3_1 bit3_2 VSS rppd w=2u l=3.25u b=0
XRbit3_3 bit3_2 bit3_3 VSS rppd w=2u l=3.25u b=0
XRbit3_4 bit3_3 tap3 VSS rppd w=2u l=3.25u b=0

* bit 4: 8 units and a seventh
* The seventh of a unit lifts codes 0 to 15 by 0.39% of R(16), so that code 0 reaches -25% of
* the mid-code current while the step at code 31 stays under 2.6%; the step from code 15
* to 16 grows to 2.5%.
XRbit4_1 tap5 bit4_1 VSS rppd w=2u l=3.25u b=0 ; 8 units in series: bit 4
XRbit4_2 bit4_1 bit4_2 VSS rppd w=2u l=3.25u b=0
XRbit4_3 bit4_2 bit4_3 VSS rppd w=2u l=3.25u b=0
XRbit4_4 bit4_3 bit4_4 VSS rppd w=2u l=3.25u b=0
XRbit4_5 bit4_4 bit4_5 VSS rppd w=2u l=3.25u b=0
XRbit4_6 bit4_5 bit4_6 VSS rppd w=2u l=3.25u b=0
XRbit4_7 bit4_6 bit4_7 VSS rppd w=2u l=3.25u b=0
XRbit4_8 bit4_7 bit4_8 VSS rppd w=2u l=3.25u b=0
XRbit4_excess1 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0 ; 7 units in parallel: a seventh
XRbit4_excess2 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0
XRbit4_excess3 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0
XRbit4_excess4 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0
XRbit4_excess5 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0
XRbit4_excess6 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0
XRbit4_excess7 bit4_8 tap4 VSS rppd w=2u l=3.25u b=0

* base: 29.5 units
XRbase1 RTOP base_1 VSS rppd w=2u l=3.25u b=0 ; 29 units in series and a half unit: base
XRbase2 base_1 base_2 VSS rppd w=2u l=3.25u b=0
XRbase3 base_2 base_3 VSS rppd w=2u l=3.25u b=0
XRbase4 base_3 base_4 VSS rppd w=2u l=3.25u b=0
XRbase5 base_4 base_5 VSS rppd w=2u l=3.25u b=0
XRbase6 base_5 base_6 VSS rppd w=2u l=3.25u b=0
XRbase7 base_6 base_7 VSS rppd w=2u l=3.25u b=0
XRbase8 base_7 base_8 VSS rppd w=2u l=3.25u b=0
XRbase9 base_8 base_9 VSS rppd w=2u l=3.25u b=0
XRbase10 base_9 base_10 VSS rppd w=2u l=3.25u b=0
XRbase11 base_10 base_11 VSS rppd w=2u l=3.25u b=0
XRbase12 base_11 base_12 VSS rppd w=2u l=3.25u b=0
XRbase13 base_12 base_13 VSS rppd w=2u l=3.25u b=0
XRbase14 base_13 base_14 VSS rppd w=2u l=3.25u b=0
XRbase15 base_14 base_15 VSS rppd w=2u l=3.25u b=0
XRbase16 base_15 base_16 VSS rppd w=2u l=3.25u b=0
XRbase17 base_16 base_17 VSS rppd w=2u l=3.25u b=0
XRbase18 base_17 base_18 VSS rppd w=2u l=3.25u b=0
XRbase19 base_18 base_19 VSS rppd w=2u l=3.25u b=0
XRbase20 base_19 base_20 VSS rppd w=2u l=3.25u b=0
XRbase21 base_20 base_21 VSS rppd w=2u l=3.25u b=0
XRbase22 base_21 base_22 VSS rppd w=2u l=3.25u b=0
XRbase23 base_22 base_23 VSS rppd w=2u l=3.25u b=0
XRbase24 base_23 base_24 VSS rppd w=2u l=3.25u b=0
XRbase25 base_24 base_25 VSS rppd w=2u l=3.25u b=0
XRbase26 base_25 base_26 VSS rppd w=2u l=3.25u b=0
XRbase27 base_26 base_27 VSS rppd w=2u l=3.25u b=0
XRbase28 base_27 base_28 VSS rppd w=2u l=3.25u b=0
XRbase29 base_28 base_29 VSS rppd w=2u l=3.25u b=0
XRbase30 base_29 tap5 VSS rppd w=2u l=3.25u b=0
XRbase31 base_29 tap5 VSS rppd w=2u l=3.25u b=0

* SWITCHES
* Each bit's switch has half the fingers of the bit below it, so its Ron is 2^i Ron0 and
* cancels out of every step: R(code) = 29.5 R_unit + (31 - code) R_unit/2 + code Ron0, and
* R_unit/7 more below code 16, uniform at
* every corner. Ron0 is 1.7 ohm at tt 27 C 3.3 V and 2.9 ohm at ss 125 C 2.7 V; all five on
* add 31 Ron0, which moves under 0.3% of R(16) over temperature and supply.
XMswitch0 tap1 gate0 VSS VSS sg13_hv_nmos w=800u l=0.45u ng=80 ; 16x bit 4 width: Ron0 = 1.7 ohm
XMswitch1 tap2 gate1 tap1 VSS sg13_hv_nmos w=400u l=0.45u ng=40 ; 8x bit 4 width: 2 Ron0 = 3.5 ohm
XMswitch2 tap3 gate2 tap2 VSS sg13_hv_nmos w=200u l=0.45u ng=20 ; 4x bit 4 width: 4 Ron0 = 7 ohm
XMswitch3 tap4 gate3 tap3 VSS sg13_hv_nmos w=100u l=0.45u ng=10 ; 2x bit 4 width: 8 Ron0 = 14 ohm
XMswitch4 tap5 gate4 tap4 VSS sg13_hv_nmos w=50u l=0.45u ng=5 ; 16 Ron0 = 28 ohm, 47 ohm at ss 125 C 2.7 V, under R_lsb/4

* BUFFERS
* A 1 on a pin turns its switch on. Static nets, so minimum-size inverters drive even the
* 800 um bit-0 switch.

* bit 4
XMfirst_pmos4 trim4_inverted TRIM4 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 ; small, static
XMfirst_nmos4 trim4_inverted TRIM4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsecond_pmos4 gate4 trim4_inverted VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMsecond_nmos4 gate4 trim4_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 3
XMfirst_pmos3 trim3_inverted TRIM3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMfirst_nmos3 trim3_inverted TRIM3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsecond_pmos3 gate3 trim3_inverted VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMsecond_nmos3 gate3 trim3_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 2
XMfirst_pmos2 trim2_inverted TRIM2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMfirst_nmos2 trim2_inverted TRIM2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsecond_pmos2 gate2 trim2_inverted VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMsecond_nmos2 gate2 trim2_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 1
XMfirst_pmos1 trim1_inverted TRIM1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMfirst_nmos1 trim1_inverted TRIM1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsecond_pmos1 gate1 trim1_inverted VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMsecond_nmos1 gate1 trim1_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* bit 0
XMfirst_pmos0 trim0_inverted TRIM0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMfirst_nmos0 trim0_inverted TRIM0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsecond_pmos0 gate0 trim0_inverted VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMsecond_nmos0 gate0 trim0_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends
