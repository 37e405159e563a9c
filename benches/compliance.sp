* rosterbias: each output swept from 0.3 V to VDD - 0.8 V, the others on their next stages
.include ../spice/core.sp
.include ../spice/rtrim.sp
.include ../spice/startup.sp
.include ../spice/mirror.sp
.include ../spice/rosterbias.sp
.include ../spice/routes.sp

.param vdd=2.7
.param code=16

* SUPPLY
VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1                  ; source impedance
CSUP vdd 0 1n                   ; supply decoupling

.include trim_pins.inc

* LOAD VOLTAGE
* Nine levels from 0.3 V to VDD - 0.8 V. Level 0 holds to 50 us and level k from
* 40.1 + 10k us to 50 + 10k us; each is read over the last 4 us of its own span.
.param span={vdd-1.1}
.csparam span={vdd-1.1}
VLOAD load 0 pwl(0 0.3 40u 0.3
+ 50u {0.3+span*0/8} 50.1u {0.3+span*1/8}
+ 60u {0.3+span*1/8} 60.1u {0.3+span*2/8}
+ 70u {0.3+span*2/8} 70.1u {0.3+span*3/8}
+ 80u {0.3+span*3/8} 80.1u {0.3+span*4/8}
+ 90u {0.3+span*4/8} 90.1u {0.3+span*5/8}
+ 100u {0.3+span*5/8} 100.1u {0.3+span*6/8}
+ 110u {0.3+span*6/8} 110.1u {0.3+span*7/8}
+ 120u {0.3+span*7/8} 120.1u {0.3+span*8/8} 130u {0.3+span})

* ONE COPY AN OUTPUT
XDUT0 vdd 0 s0 r01 r02 r03 t4 t3 t2 t1 t0 rosterbias
VSW0 s0 load 0
XR01A r01 r01 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR01B r01 r01 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR02A r02 r02 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR02B r02 r02 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR03A r03 r03 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR03B r03 r03 0 0 sg13_hv_nmos w=20u l=4.8u ng=2

XDUT1 vdd 0 r10 s1 r12 r13 t4 t3 t2 t1 t0 rosterbias
VSW1 s1 load 0
XR10A r10 r10 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR10B r10 r10 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR12A r12 r12 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR12B r12 r12 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR13A r13 r13 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR13B r13 r13 0 0 sg13_hv_nmos w=20u l=4.8u ng=2

XDUT2 vdd 0 r20 r21 s2 r23 t4 t3 t2 t1 t0 rosterbias
VSW2 s2 load 0
XR20A r20 r20 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR20B r20 r20 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR21A r21 r21 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR21B r21 r21 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR23A r23 r23 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR23B r23 r23 0 0 sg13_hv_nmos w=20u l=4.8u ng=2

XDUT3 vdd 0 r30 r31 r32 s3 t4 t3 t2 t1 t0 rosterbias
VSW3 s3 load 0
XR30A r30 r30 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR30B r30 r30 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR31A r31 r31 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR31B r31 r31 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR32A r32 r32 0 0 sg13_hv_nmos w=20u l=4.8u ng=2
XR32B r32 r32 0 0 sg13_hv_nmos w=20u l=4.8u ng=2

.control
set num_threads=1
save i(vsw0) i(vsw1) i(vsw2) i(vsw3) v(load)
tran 50n 130u 0 200n

* LEVEL READINGS
let worst = 0
let lowest = 1
let misplaced = 0
foreach output vsw0 vsw1 vsw2 vsw3
  let high = 0
  let low = 1
  let sum = 0
  foreach level 0 1 2 3 4 5 6 7 8
    let t_from = 46u + $level * 10u
    let t_to = 50u + $level * 10u
    meas tran reading avg i($output) from=$&t_from to=$&t_to

    * WINDOW CHECK
    * A window that reads another level than the one meant voids the figure.
    meas tran level_read avg v(load) from=$&t_from to=$&t_to
    let level_meant = 0.3 + span * $level / 8
    if abs(level_read - level_meant) > 1m
      let misplaced = misplaced + 1
    end
    let sum = sum + reading
    if reading > high
      let high = reading
    end
    if reading < low
      let low = reading
    end
  end
  let change = (high - low) / (sum / 9) * 100
  echo "compliance_$output = $&change"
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

if misplaced > 0
  let iout_compliance_pct = 1000
end

echo "iout_compliance_pct = $&iout_compliance_pct"
echo "misplaced_windows = $&misplaced"
echo "core_ua = $&core_ua"
.endc
.end
