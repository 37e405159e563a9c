* rosterbias power-down: entry, idle currents and wake with the supply held
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/routes.sp

.param vdd=3.3
.param code=16
.param tc=4
.param t_off=30u
.param t_on=130u
.param t_stop=170u

* SUPPLY
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc

* EN PIN
* High with the supply ramp, low from t_off, high again from t_on, 1 ns edges through 1 kohm.
VEN ens 0 pwl(0 0 1u {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
REN ens en 1k

.include blocks.inc
.include next_stages.inc
.include nwell_junctions.inc

.control
set num_threads=1
save i(vcore) i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vwells) v(en) v(vdd) v(pg) v(xstart.pwd)
tran 20n 170u 0 200n
* for the datasheet's plot of the entry and the wake
wrdata power_wave.txt i(vm0) v(en)

let t_off = 30u
let t_on = 130u
let t_stop = 170u
let run_length = (t_stop - t_on) * 1e6

* RUNNING VALUES
let t_run = t_off - 5u
meas tran run0 avg i(vm0) from=$&t_run to=$&t_off
meas tran run1 avg i(vm1) from=$&t_run to=$&t_off
meas tran run2 avg i(vm2) from=$&t_run to=$&t_off
meas tran run3 avg i(vm3) from=$&t_run to=$&t_off
meas tran v_top find v(vdd) at=$&t_off
let half = v_top / 2

* ENTRY
* The time from EN crossing half the supply until every output stays under 1% of its
* running value, and the highest output on the way, against its running value.
meas tran t_fall when v(en)=$&half fall=1

* PG PULL-UP
* The time from EN falling until PG is within 0.1 V of the supply, which sets the shortest
* EN pulse that stops the core.
let pg_level = v_top - 0.1
meas tran t_pg when v(pg)=$&pg_level rise=1 from=$&t_fall
let pg_pullup = (t_pg - t_fall) * 1e6
let t_idle = t_on - 20u
let entry = 0
let entry_peak = 0
let outputs = 4
foreach index 0 1 2 3
  let running = run$index
  let low = running / 100
  meas tran peak max i(vm$index) from=$&t_fall to=$&t_idle
  meas tran left max i(vm$index) from=$&t_idle to=$&t_on
  if peak / running > entry_peak
    let entry_peak = peak / running
  end
  if left > low
    let late = (t_on - t_fall) * 1e6
  else
    meas tran t_low when i(vm$index)=$&low cross=LAST from=$&t_fall to=$&t_idle
    let late = (t_low - t_fall) * 1e6
  end
  if late > entry
    let entry = late
  end
end

* IDLE CURRENTS
* Read from the transient over the last 20 us before the wake, never from an operating
* point. The NWell junctions are the kit's diode on their own source (nwell_junctions.inc).
meas tran idle_supply avg i(vsup) from=$&t_idle to=$&t_on
meas tran idle_wells avg i(vwells) from=$&t_idle to=$&t_on
let simulated_na = -idle_supply * 1e9
let wells_na = -idle_wells * 1e9
let idle_output = 0
foreach index 0 1 2 3
  meas tran idle avg i(vm$index) from=$&t_idle to=$&t_on
  if abs(idle) > idle_output
    let idle_output = abs(idle)
  end
end

* WAKE
meas tran t_rise when v(en)=$&half rise=1 from=$&t_idle
let t_end = t_stop - 10u
meas tran final avg i(vcore) from=$&t_end to=$&t_stop
let wake_peak = 0
* DEAD CORE FLOOR
* A core under 4.3 uA, half its coldest expected current, prints the run length as
* its wake time.
if final < 4.3u
  let wake = run_length
else
  let level = 0.95 * final
  meas tran t_last when i(vcore)=$&level cross=LAST
  let wake = (t_last - t_rise) * 1e6
  foreach index 0 1 2 3
    meas tran settled avg i(vm$index) from=$&t_end to=$&t_stop
    meas tran peak max i(vm$index) from=$&t_rise to=$&t_stop
    if peak / settled > wake_peak
      let wake_peak = peak / settled
    end
  end
end

* RELEASES
* PWD falls once at the ramp and once at the wake, read against half the supply
* above 0.1 V of supply, as in the start-up bench. Falls during the idle time count
* with the wake.
let pwd_high = (v(xstart.pwd) gt v(vdd) / 2) * (v(vdd) gt 0.1)
let points = length(pwd_high)
let falling = (pwd_high[1,points-1] - pwd_high[0,points-2]) lt 0
let late = time[1,points-1] gt t_off
let wake_releases = mean(falling * late) * (points - 1)
let ramp_releases = mean(falling * (1 - late)) * (points - 1)

let entry_pct = entry_peak * 100
let wake_pct = wake_peak * 100
let disabled_na = simulated_na + wells_na
let output_na = idle_output * 1e9
echo "pg_pullup_us = $&pg_pullup"
echo "entry_us = $&entry"
echo "entry_overshoot_pct = $&entry_pct"
echo "disabled_simulated_na = $&simulated_na"
echo "disabled_wells_na = $&wells_na"
echo "disabled_supply_na = $&disabled_na"
echo "disabled_output_na = $&output_na"
echo "wake_us = $&wake"
echo "wake_overshoot_pct = $&wake_pct"
echo "ramp_releases = $&ramp_releases"
echo "wake_releases = $&wake_releases"
.endc
.end
