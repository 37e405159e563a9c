.subckt core VDD VSS PG PC KICK RTOP

* PMOS LOADS
XM3 X3 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6     ; 230 um2 unit: 0.10 uA/um, gm/ID 9 in tables/gmid_summary.csv
XM3C KICK PC X3 VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; same unit, so PC sets both drains alike
XM4 X4 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM4C PG PC X4 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* PMOS CASCODE BIAS
* PC hangs 5 uA x 80 kohm below PG. That leaves every PMOS main device 0.27 V of Vsd
* against a saturation voltage of 0.17 V, without a bias branch of its own.
XRP1 PG P1 VSS rppd w=0.5u l=19.2u b=0   ; 8 x 10 kohm
XRP2 P1 P2 VSS rppd w=0.5u l=19.2u b=0
XRP3 P2 P3 VSS rppd w=0.5u l=19.2u b=0
XRP4 P3 P4 VSS rppd w=0.5u l=19.2u b=0
XRP5 P4 P5 VSS rppd w=0.5u l=19.2u b=0
XRP6 P5 P6 VSS rppd w=0.5u l=19.2u b=0
XRP7 P6 P7 VSS rppd w=0.5u l=19.2u b=0
XRP8 P7 PC VSS rppd w=0.5u l=19.2u b=0

* NMOS CASCODE BIAS
* The same trick on the diode side: KICK sits 5 uA x 80 kohm above the main gates,
* so a current injected at KICK reaches both the cascodes and the main devices.
XRN1 KICK N1 VSS rppd w=0.5u l=19.2u b=0   ; 8 x 10 kohm
XRN2 N1 N2 VSS rppd w=0.5u l=19.2u b=0
XRN3 N2 N3 VSS rppd w=0.5u l=19.2u b=0
XRN4 N3 N4 VSS rppd w=0.5u l=19.2u b=0
XRN5 N4 N5 VSS rppd w=0.5u l=19.2u b=0
XRN6 N5 N6 VSS rppd w=0.5u l=19.2u b=0
XRN7 N6 N7 VSS rppd w=0.5u l=19.2u b=0
XRN8 N7 GN VSS rppd w=0.5u l=19.2u b=0

* NMOS PAIR, K = 4
XM1C GN KICK Y1 VSS sg13_hv_nmos w=20u l=4.8u ng=2   ; 96 um2 unit: 0.25 uA/um, gm/ID 10 in tables/gmid_summary.csv
XM1 Y1 GN VSS VSS sg13_hv_nmos w=20u l=4.8u ng=2     ; 96 um2 for 1.8% mismatch and low flicker
XM2CA PC KICK Y2 VSS sg13_hv_nmos w=20u l=4.8u ng=2
XM2CB PC KICK Y2 VSS sg13_hv_nmos w=20u l=4.8u ng=2
XM2CC PC KICK Y2 VSS sg13_hv_nmos w=20u l=4.8u ng=2
XM2CD PC KICK Y2 VSS sg13_hv_nmos w=20u l=4.8u ng=2
XM2A Y2 GN RTOP VSS sg13_hv_nmos w=20u l=4.8u ng=2   ; four M1 units
XM2B Y2 GN RTOP VSS sg13_hv_nmos w=20u l=4.8u ng=2
XM2C Y2 GN RTOP VSS sg13_hv_nmos w=20u l=4.8u ng=2
XM2D Y2 GN RTOP VSS sg13_hv_nmos w=20u l=4.8u ng=2

* PG FILTER
* The kit's cap_cmim carries a 55 mohm series resistor, whose internal node stopped the
* transient solver on the release edge. One kohm of rppd in series sets that node's time
* constant to 2.4 ns and leaves the filter unchanged below 60 MHz.
XCPG PGF VDD cap_cmim w=40u l=40u     ; 2.4 pF, holds Vsg through supply steps
XRPG PG PGF VSS rppd w=1u l=3.5u b=0  ; 1 kohm

* WIRE LOAD ESTIMATES
XWPG PG VSS cparasitic c=60f     ; estimate: PG runs to the mirror and sense
XWPC PC VSS cparasitic c=60f     ; estimate
XWK KICK VSS cparasitic c=30f    ; estimate
XWR RTOP VSS cparasitic c=30f    ; estimate: RTOP runs to rtrim
.ends core
