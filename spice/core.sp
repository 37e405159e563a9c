.subckt core VDD VSS PG PC KICK RTOP EN

* PMOS LOADS
XM3 X3 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6     ; 230 um2 unit: 0.10 uA/um, gm/ID 9 in tables/gmid_summary.csv
XM3C KICK PC X3 VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; same unit, so PC sets both drains alike
XM4 X4 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM4C PG PC X4 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* PMOS CASCODE BIAS
* PC hangs 5 uA x 83 kohm below PG, without a bias branch of its own. M3 and M4 then
* keep 72 mV over vdss at ss_cold -40 C and M4C 73 mV at ff_hot 125 C (bench margin).
XRP1 PG P1 VSS rppd w=0.5u l=19.7u b=0   ; 8 x 10.4 kohm
XRP2 P1 P2 VSS rppd w=0.5u l=19.7u b=0
XRP3 P2 P3 VSS rppd w=0.5u l=19.7u b=0
XRP4 P3 P4 VSS rppd w=0.5u l=19.7u b=0
XRP5 P4 P5 VSS rppd w=0.5u l=19.7u b=0
XRP6 P5 P6 VSS rppd w=0.5u l=19.7u b=0
XRP7 P6 P7 VSS rppd w=0.5u l=19.7u b=0
XRP8 P7 PC VSS rppd w=0.5u l=19.7u b=0

* NMOS CASCODE BIAS
* The same trick on the diode side: KICK sits 5 uA x 58 kohm above the main gates,
* so a current injected at KICK reaches both the cascodes and the main devices.
* The string is shorter than the PMOS one, because M1C loses its threshold fastest
* when hot: 58 kohm leaves M2 79 mV at ss_cold -40 C and M1C 76 mV at ff_hot 125 C.
XRN1 KICK N1 VSS rppd w=0.5u l=18.4u b=0   ; 6 x 9.7 kohm
XRN2 N1 N2 VSS rppd w=0.5u l=18.4u b=0
XRN3 N2 N3 VSS rppd w=0.5u l=18.4u b=0
XRN4 N3 N4 VSS rppd w=0.5u l=18.4u b=0
XRN5 N4 N5 VSS rppd w=0.5u l=18.4u b=0
XRN6 N5 GN VSS rppd w=0.5u l=18.4u b=0

* NMOS PAIR, K = 4
* M2 sits in an isolated p-well (nBuLay under it, an NWell ring round it) whose body is its
* source RTOP, so the slope factor drops out of gm R. With M2's body on VSS the devices gave
* -237 ppm/K of gm's slope; tied, the unit below gives -45 ppm/K, which the resistor's centre
* cancels (doc/notes.rst, tools/device_slope.py).
XM1C GN KICK Y1 VSS sg13_hv_nmos w=28u l=1.6u ng=4   ; short and wide: less Vgs and vdss widen the M1/M1C window
XM1 Y1 GN VSS VSS sg13_hv_nmos w=14u l=6.8u ng=2     ; 95 um2 unit at gm/ID 7.7: the inversion level where the tied pair's gm slope is -45 ppm/K
XM2CA PC KICK Y2 VSS sg13_hv_nmos w=28u l=1.6u ng=4
XM2CB PC KICK Y2 VSS sg13_hv_nmos w=28u l=1.6u ng=4
XM2CC PC KICK Y2 VSS sg13_hv_nmos w=28u l=1.6u ng=4
XM2CD PC KICK Y2 VSS sg13_hv_nmos w=28u l=1.6u ng=4
XM2A Y2 GN RTOP RTOP sg13_hv_nmos w=14u l=6.8u ng=2  ; four M1 units, body tied to source in the isolated p-well
XM2B Y2 GN RTOP RTOP sg13_hv_nmos w=14u l=6.8u ng=2
XM2C Y2 GN RTOP RTOP sg13_hv_nmos w=14u l=6.8u ng=2
XM2D Y2 GN RTOP RTOP sg13_hv_nmos w=14u l=6.8u ng=2

* PG FILTER
* The kit's cap_cmim carries a 55 mohm series resistor, whose internal node stopped the
* transient solver on the release edge. One kohm of rppd in series sets that node's time
* constant to 2.4 ns and leaves the filter unchanged below 60 MHz.
XCPG PGF VDD cap_cmim w=40u l=40u     ; 2.4 pF, holds Vsg through supply steps
XRPG PG PGF VSS rppd w=1u l=3.5u b=0  ; 1 kohm

* POWER-DOWN
* EN low pulls PG to VDD and KICK to VSS, each through about 50 kohm, so that both move in
* under 2 us. Faster switches coupled PG and PC steps into the mirror, which drove
* an output spike of 1.7 times its running current into the next stage. GN follows KICK
* through the string, and PC follows PG, once no current flows.
XMEN1P en_inverted EN VDD VDD sg13_hv_pmos w=2u l=1u       ; buffer as a trim bit's; l=1u: a tenth of the NMOS leakage hot
XMEN1N en_inverted EN VSS VSS sg13_hv_nmos w=1u l=1u
XMEN2P en_buffered en_inverted VDD VDD sg13_hv_pmos w=2u l=1u
XMEN2N en_buffered en_inverted VSS VSS sg13_hv_nmos w=1u l=1u
XMPGU pg_pull en_buffered VDD VDD sg13_hv_pmos w=1u l=0.45u   ; small gate: little charge onto PG
XRPG1 PG pg_pull1 VSS rppd w=0.5u l=19.7u b=0                ; 5 x 10.4 kohm, the PMOS string's unit
XRPG2 pg_pull1 pg_pull2 VSS rppd w=0.5u l=19.7u b=0
XRPG3 pg_pull2 pg_pull3 VSS rppd w=0.5u l=19.7u b=0
XRPG4 pg_pull3 pg_pull4 VSS rppd w=0.5u l=19.7u b=0
XRPG5 pg_pull4 pg_pull VSS rppd w=0.5u l=19.7u b=0
XMKD kick_pull en_inverted VSS VSS sg13_hv_nmos w=1u l=0.45u
XRKD1 KICK kick_pull1 VSS rppd w=0.5u l=18.4u b=0            ; 5 x 9.7 kohm, the NMOS string's unit
XRKD2 kick_pull1 kick_pull2 VSS rppd w=0.5u l=18.4u b=0
XRKD3 kick_pull2 kick_pull3 VSS rppd w=0.5u l=18.4u b=0
XRKD4 kick_pull3 kick_pull4 VSS rppd w=0.5u l=18.4u b=0
XRKD5 kick_pull4 kick_pull VSS rppd w=0.5u l=18.4u b=0

.ends core
