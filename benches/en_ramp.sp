* rosterbias power-down: EN rising while the supply still ramps
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/routes.sp

.param vdd=3.3
.param code=16
.param tc=4

* SUPPLY
* A 100 us ramp, so that EN rises with the supply at half its final value.
VSUP sup 0 pwl(0 0 100u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc

* EN PIN
* Low until 50 us, then at the supply's level, with a 1 ns edge through 1 kohm.
VENABLE enable 0 pwl(0 0 50u 0 50.001u 1)
EEN ens 0 vol='v(sup) * v(enable)'
REN ens en 1k

.include blocks.inc
.include next_stages.inc

* The release edge at a low supply stopped the solver at reltol=1e-4 in the start-up
* bench's slow ramps (doc/notes.rst), so this ramp takes the same tolerance.
.option reltol=1e-5

.control
set num_threads=1
save i(vcore) i(vm0) i(vm1) i(vm2) i(vm3) v(sup) v(vdd) v(enable) v(xstart.pwd)
tran 100n 180u 0 200n

let t_stop = 180u
let t_end = t_stop - 5u
meas tran final avg i(vcore) from=$&t_end to=$&t_stop
meas tran v_top find v(sup) at=$&t_stop

* REFERENCE INSTANT
* The later of EN's edge, 1 ns long, and the supply crossing 2.7 V, or 10 mV below
* its end where it ends at 2.7 V.
let v_ref = 2.7
if v_top - 0.01 < v_ref
  let v_ref = v_top - 0.01
end
meas tran t_supply when v(sup)=$&v_ref rise=1
meas tran t_enable when v(enable)=0.5 rise=1

* DEAD CORE FLOOR
* A core under 4.3 uA, half its coldest expected current, prints the run length as its
* wake time.
let peak_ratio = 0
if final < 4.3u
  let late = t_stop * 1e6
else
  let t_ref = t_supply
  if t_enable > t_ref
    let t_ref = t_enable
  end
  let level = 0.95 * final
  meas tran t_last when i(vcore)=$&level cross=LAST
  let late = (t_last - t_ref) * 1e6
  if late < 0
    let late = 0
  end
  foreach index 0 1 2 3
    meas tran settled avg i(vm$index) from=$&t_end to=$&t_stop
    meas tran peak max i(vm$index) from=$&t_enable to=$&t_stop
    if peak / settled > peak_ratio
      let peak_ratio = peak / settled
    end
  end
end

* RELEASES
let pwd_high = (v(xstart.pwd) gt v(vdd) / 2) * (v(vdd) gt 0.1)
let points = length(pwd_high)
let falling = (pwd_high[1,points-1] - pwd_high[0,points-2]) lt 0
let releases = mean(falling) * (points - 1)

let overshoot = peak_ratio * 100
echo "ramp_wake_us = $&late"
echo "ramp_wake_overshoot_pct = $&overshoot"
echo "ramp_releases = $&releases"
.endc
.end
