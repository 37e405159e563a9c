* rosterbias: output current noise of IOUT0 into its next stage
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
VSUP sup 0 dc {vdd} ac 1
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc
.include en_pin.inc

XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias

.include next_stages.inc

* CURRENT TO VOLTAGE
* One volt per ampere of IOUT0, so the output noise reads in A/rtHz.
HSENSE nout 0 VM0 1
RSENSE nout 0 1G

.include running_state.inc

.control
set num_threads=1
op
let i_out = i(vm0)
noise v(nout) vsup lin 1 1k 1k
setplot noise1
let in_1k_pa = onoise_spectrum * 1e12
let i_out = op1.i_out

* DEAD CORE FLOOR
* A core below half its coldest expected branch current (4.3 uA at -40 C) prints 1000.
if i_out < 4.3u
  let in_1k_pa = 1000
end

echo "in_1k_pa = $&in_1k_pa"
echo "iout0_ua = $&i_out"
.endc
.end
