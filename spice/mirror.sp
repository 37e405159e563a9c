.subckt mirror VDD PG PC IOUT0 IOUT1 IOUT2 IOUT3

* OUTPUT 0
XM0A X0 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM0B X0 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM0CA IOUT0 PC X0 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM0CB IOUT0 PC X0 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* OUTPUT 1
XM1A X1 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM1B X1 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM1CA IOUT1 PC X1 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM1CB IOUT1 PC X1 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* OUTPUT 2
XM2A X2 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM2B X2 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM2CA IOUT2 PC X2 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM2CB IOUT2 PC X2 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* OUTPUT 3
XM3A X3 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6   ; core unit at 5 uA each, 460 um2 an output for 0.26% sigma
XM3B X3 PG VDD VDD sg13_hv_pmos w=48u l=4.8u ng=6
XM3CA IOUT3 PC X3 VDD sg13_hv_pmos w=48u l=4.8u ng=6  ; cascode, same unit as the core's
XM3CB IOUT3 PC X3 VDD sg13_hv_pmos w=48u l=4.8u ng=6

* WIRE LOAD ESTIMATES
XW0 IOUT0 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
XW1 IOUT1 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
XW2 IOUT2 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
XW3 IOUT3 VDD cparasitic c=40f   ; estimate: route to the next stage's pin
.ends mirror
