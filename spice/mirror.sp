.subckt mirror VDD VSS PG PC IOUT0 IOUT1 IOUT2 IOUT3

* GATE FILTER
* 83 kohm of rppd ahead of the main gates' 9 pF, about 0.75 us, so that the core's overshoot
* when the start-up releases at a wake (up to 2.1 times its running current at ff, -40 C)
* does not reach the outputs. 31 kohm let 1.28 times through at that corner, and 52 kohm
* read 2.9 %/V of supply rejection at 100 kHz at ss_cold against 2.7. Eight units of half this
* length stopped the start-up bench at ss_cold, -40 C, on "timestep too small" at 50 ps.
XRG1 PG gate1 VSS rppd w=0.5u l=39.4u b=0   ; 4 x 20.8 kohm
XRG2 gate1 gate2 VSS rppd w=0.5u l=39.4u b=0
XRG3 gate2 gate3 VSS rppd w=0.5u l=39.4u b=0
XRG4 gate3 GATE VSS rppd w=0.5u l=39.4u b=0

* OUTPUT 0
XM0A X0 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM0B X0 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM0CA IOUT0 PC X0 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM0CB IOUT0 PC X0 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* OUTPUT 1
XM1A X1 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM1B X1 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM1CA IOUT1 PC X1 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM1CB IOUT1 PC X1 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* OUTPUT 2
XM2A X2 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM2B X2 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM2CA IOUT2 PC X2 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM2CB IOUT2 PC X2 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* OUTPUT 3
XM3A X3 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM3B X3 GATE VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM3CA IOUT3 PC X3 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM3CB IOUT3 PC X3 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* WIRE LOAD ESTIMATES
XW0 IOUT0 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
XW1 IOUT1 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
XW2 IOUT2 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
XW3 IOUT3 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
.ends mirror
