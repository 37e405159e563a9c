* NEXT STAGES
* Each output drives a replica NMOS diode of two core units, as the sensor front end does.
VM0 o0 r0 0
XR0A r0 r0 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR0B r0 r0 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
VM1 o1 r1 0
XR1A r1 r1 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR1B r1 r1 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
VM2 o2 r2 0
XR2A r2 r2 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR2B r2 r2 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
VM3 o3 r3 0
XR3A r3 r3 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR3B r3 r3 0 0 sg13_hv_nmos w=14u l=6.8u ng=2

* TEST BUS
* RSENSE carries the chip's analog test bus, 200 fF, in every run.
CRSENSE rsense 0 200f
