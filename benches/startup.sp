* rosterbias start-up: 1 us and 1 ms supply ramps, ammeters in both start paths
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/routes.sp

.param vdd=3.3
.param code=16
.param tc=4
.param ramp=1u
.param ikat=0

* SUPPLY
VSUP sup 0 pwl(0 0 {ramp} {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc
.include en_pin.inc

.include blocks.inc

* KNOWN-ANSWER SOURCE
* Zero in the product runs. The known-answer test sets 5 nA, which the residual must read.
IKAT 0 kick_start {ikat}

.include next_stages.inc

* The slow ramps release the start-up at a low supply, an edge that stopped the solver
* at reltol=1e-4 (doc/notes.rst), so these runs take a tighter tolerance.
.option reltol=1e-5

.control
set num_threads=1
save i(vcore) i(vkick) i(vpg) v(sup) v(vdd) v(xstart.pwd)
let startup = 0
let residual = 0
let ripple = 0
let releases = 0

* RAMPS
foreach rise 1u 1m
  alterparam ramp = $rise
  reset
  let t_ramp = $rise
  let t_stop = t_ramp + 100u
  let t_step = t_ramp / 200
  if t_step > 1u
    let t_step = 1u
  end
  * A 200 ns step limit carries the release edge at low supply, where the
  * unlimited step ends in 'timestep too small' at -40 C.
  tran $&t_step $&t_stop 0 200n

  * FINAL CURRENT
  let t_end = t_stop - 5u
  meas tran final avg i(vcore) from=$&t_end to=$&t_stop
  meas tran v_top find v(sup) at=$&t_stop
  * DEAD CORE FLOOR
  * A core under 4.3 uA, half its coldest expected current, prints the run length
  * as its start-up time and a ripple of 100%.
  if final < 4.3u
    let late = t_stop * 1e6
    let ripple = 100
  else

    * REFERENCE INSTANT
    * The supply crossing 2.7 V, or 10 mV below its end where it ends at 2.7 V.
    let v_ref = 2.7
    if v_top - 0.01 < v_ref
      let v_ref = v_top - 0.01
    end
    meas tran t_ref when v(sup)=$&v_ref rise=1

    * LAST TIME BELOW 95 PERCENT
    let level = 0.95 * final
    meas tran t_last when i(vcore)=$&level cross=LAST
    let late = (t_last - t_ref) * 1e6

    * RIPPLE OVER THE LAST 50 US
    * The 1 ms run comes last, so its value is the one printed.
    let t_window = t_stop - 50u
    meas tran core_pp pp i(vcore) from=$&t_window to=$&t_stop
    let ripple = core_pp / final * 100
  end
  if late > startup
    let startup = late
  end

  * RELEASE EDGES
  * PWD falls once a release, read against half the supply, so that a release at a
  * low supply on a slow ramp still counts. The first point holds PWD and the supply at
  * numerical zeros, whose order is chance, so PWD reads low until the supply passes
  * 0.1 V, where no device conducts yet.
  let pwd_high = (v(xstart.pwd) gt v(vdd) / 2) * (v(vdd) gt 0.1)
  let points = length(pwd_high)
  let steps = pwd_high[1,points-1] - pwd_high[0,points-2]
  let falls = mean(steps lt 0) * (points - 1)
  if falls > releases
    let releases = falls
  end

  * START CURRENT LEFT AFTER RELEASE
  meas tran kick_left avg i(vkick) from=$&t_end to=$&t_stop
  meas tran pg_left avg i(vpg) from=$&t_end to=$&t_stop
  let left = (abs(kick_left) + abs(pg_left)) * 1e9
  if left > residual
    let residual = left
  end

  let final_ua = final * 1e6
  echo "core_ua_$rise = $&final_ua"
  echo "startup_us_$rise = $&late"

  * A core still dead after the 1 us ramp has failed the start-up already, so the 1 ms
  * ramp is not run and the figures stand as that ramp left them.
  if final < 4.3u
    break
  end
end

echo "startup_us = $&startup"
echo "residual_na = $&residual"
echo "ripple_pct = $&ripple"
echo "release_count = $&releases"
.endc
.end
