* rosterbias: IOUT0 over the 32 trim codes in one ramp-up, steps and span
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/rosterbias.sp
.include ../spice/routes.sp

.param vdd=3.3

* SUPPLY
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

* TRIM PINS AS A BINARY COUNT
* Code 0 holds through the start-up to 55 us, then code c from 40 + 15c us for 15 us.
* A 1 follows the supply, as the fuse register's level shifters do, through 1 kohm.
VB0 b0 0 pulse(0 1 55u 1n 1n 15u 30u)
VB1 b1 0 pulse(0 1 70u 1n 1n 30u 60u)
VB2 b2 0 pulse(0 1 100u 1n 1n 60u 120u)
VB3 b3 0 pulse(0 1 160u 1n 1n 120u 240u)
VB4 b4 0 pulse(0 1 280u 1n 1n 240u 480u)
BT0 t0s 0 v=v(sup)*v(b0)
BT1 t1s 0 v=v(sup)*v(b1)
BT2 t2s 0 v=v(sup)*v(b2)
BT3 t3s 0 v=v(sup)*v(b3)
BT4 t4s 0 v=v(sup)*v(b4)
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k

.param tc=4
.include tc_pins.inc

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense rosterbias

.include next_stages.inc

.control
set num_threads=1
save i(vm0)
tran 20n 520u 0 200n

* CODE READINGS
* Each code is read over the last 5 us of its 15 us. The core settles with a time
* constant of about 1.5 us after a code change.
let current = vector(32)
let code = 0
while code < 32
  let t_from = 50u + code * 15u
  let t_to = 55u + code * 15u
  meas tran reading avg i(vm0) from=$&t_from to=$&t_to
  let current[code] = reading
  let code = code + 1
end

* FIGURES
let steps = (current[1,31] - current[0,30]) / current[0,30] * 100
let trim_step_min_pct = vecmin(steps)
let trim_step_max_pct = vecmax(steps)
let trim_span_down_pct = (1 - current[0] / current[16]) * 100
let trim_span_up_pct = (current[31] / current[16] - 1) * 100
let core_ua = current[16] / 2 * 1e6

* DEAD CORE FLOOR
* A core below half its coldest expected branch current (4.3 uA at -40 C) prints 1000
* for the greatest step and 0 for the others.
if core_ua < 2.15
  let trim_step_min_pct = 0
  let trim_step_max_pct = 1000
  let trim_span_down_pct = 0
  let trim_span_up_pct = 0
end

let iout0_code0_ua = current[0] * 1e6
let iout0_code16_ua = current[16] * 1e6
let iout0_code31_ua = current[31] * 1e6
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_span_down_pct = $&trim_span_down_pct"
echo "trim_span_up_pct = $&trim_span_up_pct"
echo "iout0_code0_ua = $&iout0_code0_ua"
echo "iout0_code16_ua = $&iout0_code16_ua"
echo "iout0_code31_ua = $&iout0_code31_ua"
echo "core_ua = $&core_ua"
.endc
.end
