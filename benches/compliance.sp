* rosterbias: each output in turn swept from 0.3 V to VDD - 0.8 V, the others on their next stages
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/rosterbias.sp
.include ../spice/routes.sp

.param vdd=2.7
.param code=16
.param tc=4

* SUPPLY
VSUP sup 0 dc {vdd}
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc
.include tc_pins.inc
.include en_pin.inc

* LOAD VOLTAGE
* Level k of nine, from 0.3 V to VDD - 0.8 V.
.param level=0
.param span={vdd-1.1}
VLOAD load 0 dc {0.3+span*level/8}

* OUTPUTS
* The output named by swept runs to the load source through 1 ohm, and the others stay on
* their next stages. The control block sweeps each output in turn.
.param swept=0
XDUT vdd 0 o0 o1 o2 o3 t4 t3 t2 t1 t0 c2 c1 c0 rsense en rosterbias
VM0 o0 n0 0
VM1 o1 n1 0
VM2 o2 n2 0
VM3 o3 n3 0
RL0 n0 load {swept == 0 ? 1 : 1T}
RL1 n1 load {swept == 1 ? 1 : 1T}
RL2 n2 load {swept == 2 ? 1 : 1T}
RL3 n3 load {swept == 3 ? 1 : 1T}
RR0 n0 r0 {swept == 0 ? 1T : 1}
RR1 n1 r1 {swept == 1 ? 1T : 1}
RR2 n2 r2 {swept == 2 ? 1T : 1}
RR3 n3 r3 {swept == 3 ? 1T : 1}
XR0A r0 r0 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR0B r0 r0 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR1A r1 r1 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR1B r1 r1 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR2A r2 r2 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR2B r2 r2 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR3A r3 r3 0 0 sg13_hv_nmos w=14u l=6.8u ng=2
XR3B r3 r3 0 0 sg13_hv_nmos w=14u l=6.8u ng=2

* TEST BUS
* RSENSE carries the chip's analog test bus, 200 fF, as in every run.
CRSENSE rsense 0 200f

* SETTLED READINGS
* Each level is read as an operating point from the running state; a dead core falls
* under the floor below. The extracted rtrim's operating point needs a 10 Tohm shunt on
* every node.
.include running_state.inc
.option rshunt=1e13

.control
set num_threads=1

* LEVEL READINGS
let worst = 0
let lowest = 1
foreach output 0 1 2 3
  alterparam swept = $output
  let high = 0
  let low = 1
  let sum = 0
  foreach level 0 1 2 3 4 5 6 7 8
    alterparam level = $level
    reset
    op
    let reading = i(vm$output)
    let sum = sum + reading
    if reading > high
      let high = reading
    end
    if reading < low
      let low = reading
    end
  end
  let change = (high - low) / (sum / 9) * 100
  echo "compliance_iout$output = $&change"
  if change > worst
    let worst = change
  end
  if low < lowest
    let lowest = low
  end
end
let iout_compliance_pct = worst
let core_ua = lowest / 2 * 1e6

* DEAD CORE FLOOR
* A core below half its coldest expected branch current (4.3 uA at -40 C) prints 1000.
if core_ua < 2.15
  let iout_compliance_pct = 1000
end

echo "iout_compliance_pct = $&iout_compliance_pct"
echo "core_ua = $&core_ua"
.endc
.end
