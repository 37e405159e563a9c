* rosterbias start-up: release threshold against an emulated core branch
.include ../spice/startup.sp

.param vdd=3.3

* SUPPLY
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

XSTART vdd 0 pg pc kick startup

* EMULATED CORE BRANCH
* The core's PMOS diode side with its 80 kohm cascode bias, carrying a bench current
* ITEST that climbs from 0 to 4 uA between 20 us and 420 us. The start sink pulls
* through the same diode, as in the core.
XM4 x4 pg vdd vdd sg13_hv_pmos w=48u l=4.8u ng=6
XM4C pg pc x4 vdd sg13_hv_pmos w=48u l=4.8u ng=6
XRBP pg pc 0 rppd w=0.5u l=153.6u b=0
ITEST pc 0 pwl(0 0 20u 0 420u 4u)
XCPG pg vdd cap_cmim w=40u l=40u

* KICK LOAD
XK1 kick kick 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XK2 kick kick 0 0 sg13_hv_nmos w=20u l=4.8u ng=2

.control
set num_threads=1
save v(xstart.pwu)
tran 100n 440u 0 200n

* TRIP
* ITEST at the instant PWU rises is the core current that releases the start-up.
* A trip before ITEST starts would mean the sink alone releases it, and reads 0.
* PWU is read from 2 us, because both inverters sit near mid-supply while the
* supply is below their thresholds.
meas tran t_trip when v(xstart.pwu)=0.5 rise=1 from=2u
let release_trip_ua = (t_trip - 20u) / 400u * 4
if release_trip_ua < 0
  let release_trip_ua = 0
end
echo "release_trip_ua = $&release_trip_ua"
.endc
.end
