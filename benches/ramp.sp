* rosterbias: 1 us supply ramp at the mid code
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
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc
.include en_pin.inc

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias

.include next_stages.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3) i(vsup)
* The step limit carries the release edge, where an unlimited step can stop the run.
tran 20n 100u 0 200n

* SETTLED CURRENTS
meas tran i0 avg i(vm0) from=90u to=100u
meas tran i1 avg i(vm1) from=90u to=100u
meas tran i2 avg i(vm2) from=90u to=100u
meas tran i3 avg i(vm3) from=90u to=100u
meas tran isup avg i(vsup) from=90u to=100u

* FIGURES
let target = 10u
let worst = abs(i0 - target)
if abs(i1 - target) > worst
  let worst = abs(i1 - target)
end
if abs(i2 - target) > worst
  let worst = abs(i2 - target)
end
if abs(i3 - target) > worst
  let worst = abs(i3 - target)
end
let iout_error_pct = worst / target * 100
let idd_ua = (-isup - i0 - i1 - i2 - i3) * 1e6
let core_ua = (i0 + i1 + i2 + i3) / 8 * 1e6

* DEAD CORE FLOOR
* A core below half its coldest expected branch current (4.3 uA at -40 C) prints 1000 for every figure.
if core_ua < 2.15
  let iout_error_pct = 1000
  let idd_ua = 1000
end

echo "iout_error_pct = $&iout_error_pct"
echo "idd_ua = $&idd_ua"
echo "core_ua = $&core_ua"
.endc
.end
