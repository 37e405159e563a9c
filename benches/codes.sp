* rosterbias: IOUT0 at each of the 32 trim codes, steps and span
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
VSUP sup 0 dc {vdd}
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc
.include en_pin.inc

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias

.include next_stages.inc

* SETTLED READINGS
* Each code is read as an operating point from the running state, as a tester reads a
* settled part; a dead core falls under the floor below. The extracted rtrim's operating
* point needs a 10 Tohm shunt on every node.
.include running_state.inc
.option rshunt=1e13

.control
set num_threads=1

* CODE READINGS
let current = vector(32)
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let current[code] = i(vm0)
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
