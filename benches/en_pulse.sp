* rosterbias power-down: EN low pulses of 100 ns, 1 us and 10 us on a running macro
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/routes.sp

.param vdd=3.3
.param tc=4

* SUPPLY
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include tc_pins.inc

* TRIM PINS
* Code 16, and TRIM0 rises to code 17 in the middle of the 10 us pulse, so EN comes back
* to a new code.
ET4 t4s 0 sup 0 1
RT4 t4s t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
ET0 t0s 0 t0step 0 1
VT0 t0step 0 pwl(0 0 95u 0 95.001u {vdd})
RT0 t0s t0 1k

* EN PIN
* Low for 100 ns from 30 us, for 1 us from 60 us and for 10 us from 90 us.
VEN ens 0 pwl(0 0 1u {vdd} 30u {vdd} 30.001u 0 30.1u 0 30.101u {vdd}
+ 60u {vdd} 60.001u 0 61u 0 61.001u {vdd} 90u {vdd} 90.001u 0 100u 0 100.001u {vdd})
REN ens en 1k

.include blocks.inc
.include next_stages.inc

.control
set num_threads=1
save i(vcore) i(vm0) i(vm1) i(vm2) i(vm3) v(en) v(vdd) v(xstart.pwd)
tran 20n 130u 0 200n

meas tran v_top find v(vdd) at=20u
let half = v_top / 2
let pwd_high = (v(xstart.pwd) gt half) * (v(vdd) gt 0.1)
let points = length(pwd_high)
let falling = (pwd_high[1,points-1] - pwd_high[0,points-2]) lt 0
let moments = time[1,points-1]

* EACH PULSE
* The window runs from the pulse's start to the next one, 30 us. The core must be at 95% of
* the window's final current within 20 us of EN's rise, with no output above 120% of its
* final value, PWD must fall at most once, and PWD must end at a rail.
let wake = 0
let peak_ratio = 0
let releases = 0
let window = 30
foreach start 30 60 90
  let t_start = $start * 1e-6
  let t_stop = t_start + 30u
  let t_end = t_stop - 5u
  meas tran t_rise when v(en)=$&half rise=1 from=$&t_start
  meas tran final avg i(vcore) from=$&t_end to=$&t_stop
  meas tran pwd_end find v(xstart.pwd) at=$&t_stop
  let left_halfway = (pwd_end gt 0.1 * v_top)
  if final < 4.3u
    let late = window
  else
    if left_halfway
      let late = window
    else
      let level = 0.95 * final
      meas tran lowest min i(vcore) from=$&t_start to=$&t_stop
      if lowest < level
        meas tran t_last when i(vcore)=$&level cross=LAST from=$&t_start to=$&t_stop
        let late = (t_last - t_rise) * 1e6
      else
        let late = 0
      end
      foreach index 0 1 2 3
        meas tran settled avg i(vm$index) from=$&t_end to=$&t_stop
        meas tran peak max i(vm$index) from=$&t_start to=$&t_stop
        if peak / settled > peak_ratio
          let peak_ratio = peak / settled
        end
      end
    end
  end
  if late > wake
    let wake = late
  end
  let inside = (moments gt t_start) * (moments lt t_stop)
  let count = mean(falling * inside) * (points - 1)
  if count > releases
    let releases = count
  end
  echo "pulse_wake_us_$start = $&late"
end

let overshoot = peak_ratio * 100
echo "pulse_wake_us = $&wake"
echo "pulse_overshoot_pct = $&overshoot"
echo "pulse_releases = $&releases"
.endc
.end
