* rosterbias start-up: release threshold against a core branch current set by the bench
.include ../spice/core.sp
.include ../spice/startup.sp
.include ../spice/routes.sp

.param vdd=3.3

* SUPPLY
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling
.include en_pin.inc

XSTART vdd 0 pg pc kick en startup
XROUTES vdd 0 pg pc kick rtop routes

* CORE WITH ITS BRANCH CURRENT FORCED
* The trim resistor is replaced by ITEST, which climbs from 0 to 4 uA between 20 us and
* 420 us. M2 then carries ITEST, and the PMOS diode carries ITEST plus the start sink,
* as in the running core, through the core's own strings and cascodes.
XCORE vdd 0 pg pc kick rtop en core
ITEST rtop 0 pwl(0 0 20u 0 420u 4u)

* The release edge stopped the solver at reltol=1e-4 in the startup bench's slow ramps
* (doc/notes.rst). This bench crosses the same edge, so it takes the same tolerance.
.option reltol=1e-5

.control
set num_threads=1
save v(xstart.pwu) v(vdd)
tran 100n 440u 0 200n

* TRIP
* ITEST at the instant PWU rises is the core current that releases the start-up.
* A trip before ITEST starts would mean the sink alone releases it, and reads 0.
* PWU is read against half the supply, as the release count is, and from 2 us,
* because both inverters sit near mid-supply while the supply is below their
* thresholds.
meas tran v_end find v(vdd) at=440u
let half_supply = v_end / 2
meas tran t_trip when v(xstart.pwu)=$&half_supply rise=1 from=2u
let release_trip_ua = (t_trip - 20u) / 400u * 4
if release_trip_ua < 0
  let release_trip_ua = 0
end
echo "release_trip_ua = $&release_trip_ua"
.endc
.end
