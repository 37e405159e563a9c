* rosterbias: supply stepped from 2.7 to 3.6 V at the mid code
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/rosterbias.sp
.include ../spice/routes.sp

.param vdd=3.3
.param code=16
.param tc=4

* SUPPLY
* The supply starts at 2.7 V and climbs in 0.1 V steps of 20 us each. Every step
* is read after 15 us, so the figure is a DC one without relying on an operating
* point that could land in the dead state.
VSUP sup 0 pwl(0 0 1u 2.7 60u 2.7 60.1u 2.8 80u 2.8 80.1u 2.9 100u 2.9 100.1u 3.0
+ 120u 3.0 120.1u 3.1 140u 3.1 140.1u 3.2 160u 3.2 160.1u 3.3 180u 3.3 180.1u 3.4
+ 200u 3.4 200.1u 3.5 220u 3.5 220.1u 3.6 240u 3.6)
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc
.include en_pin.inc

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias

.include next_stages.inc

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3)
tran 50n 240u 0 200n

* STEP READINGS
let worst = 0
let lowest = 1
foreach output vm0 vm1 vm2 vm3
  let high = 0
  let low = 1
  let sum = 0
  foreach step 0 1 2 3 4 5 6 7 8 9
    let t_from = 55u + $step * 20u
    let t_to = 60u + $step * 20u
    meas tran reading avg i($output) from=$&t_from to=$&t_to
    let sum = sum + reading
    if reading > high
      let high = reading
    end
    if reading < low
      let low = reading
    end
  end
  let change = (high - low) / (sum / 10) * 100
  echo "line_$output = $&change"
  if change > worst
    let worst = change
  end
  if low < lowest
    let lowest = low
  end
end
let iout_line_pct = worst
let core_ua = lowest / 2 * 1e6

* DEAD CORE FLOOR
* A core below half its coldest expected branch current (4.3 uA at -40 C) prints 1000.
if core_ua < 2.15
  let iout_line_pct = 1000
end

echo "iout_line_pct = $&iout_line_pct"
echo "core_ua = $&core_ua"
.endc
.end
