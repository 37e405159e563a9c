rtrim sweep: R(RTOP to VSS) over the 32 trim codes

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../spice/rtrim.sp

.param vdd=3.3
.temp 27

* SUPPLY
VDD vdd 0 {vdd}

* TRIM PINS
* All pins start at {vdd} (code 31); the loop below sets each one to 0 or to the supply level.
VTRIM4 trim4_drive 0 {vdd}
VTRIM3 trim3_drive 0 {vdd}
VTRIM2 trim2_drive 0 {vdd}
VTRIM1 trim1_drive 0 {vdd}
VTRIM0 trim0_drive 0 {vdd}
RTRIM4 trim4_drive trim4 1k
RTRIM3 trim3_drive trim3 1k
RTRIM2 trim2_drive trim2 1k
RTRIM1 trim1_drive trim1 1k
RTRIM0 trim0_drive trim0 1k

* CORE BRANCH CURRENT
IRTOP 0 rtop 5u

* DEVICE UNDER TEST
XDUT vdd 0 rtop trim4 trim3 trim2 trim1 trim0 rtrim

.control
set num_threads=1

* supply level
op
let level = v(vdd)
set level = $&level

* CODE SWEEP
* Each op opens a new plot, so the results live in a plot of their own and each
* reading crosses over as a variable.
setplot new
set results_plot = $curplot
let r_code = vector(32)
let code = 0
while code < 32
  let drive4 = floor(code/16)*$level
  let drive3 = (floor(code/8) - 2*floor(code/16))*$level
  let drive2 = (floor(code/4) - 2*floor(code/8))*$level
  let drive1 = (floor(code/2) - 2*floor(code/4))*$level
  let drive0 = (code - 2*floor(code/2))*$level
  alter vtrim4 dc = $&drive4
  alter vtrim3 dc = $&drive3
  alter vtrim2 dc = $&drive2
  alter vtrim1 dc = $&drive1
  alter vtrim0 dc = $&drive0
  op
  let resistance = v(rtop)/5u
  set resistance = $&resistance
  destroy $curplot
  setplot $results_plot
  let r_code[code] = $resistance
  echo r_code$&code = $resistance
  let code = code + 1
end

* FIGURES
let r_mid_ohm = r_code[16]
let r_lsb_ohm = (r_code[0] - r_code[31])/31
let steps = (r_code[0,30] - r_code[1,31])/r_mid_ohm*100
let r_step_pct_min = vecmin(steps)
let r_step_pct_max = vecmax(steps)
echo r_step_pct_min = $&r_step_pct_min
echo r_step_pct_max = $&r_step_pct_max
echo r_lsb_ohm = $&r_lsb_ohm
echo r_mid_ohm = $&r_mid_ohm

* MONOTONIC CHECK
* A step of zero or less means R does not fall with code; r_step_pct_min then fails too.
if r_step_pct_min > 0
  echo r_monotonic = 1
else
  echo r_monotonic = 0
  echo FAIL: R does not fall monotonically with code
end
.endc

.end
