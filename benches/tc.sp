* rosterbias rtrim: the resistor's slope over the TC codes, and the value code's pull on it
.include ../spice/rtrim.sp

.param vdd=3.3
.param code=16
.param tc=4

* SUPPLY AND PINS
VSUP sup 0 {vdd}
.include trim_pins.inc
.include tc_pins.inc

* RESISTOR UNDER A BRANCH CURRENT
XTRIM sup 0 rsense t4 t3 t2 t1 t0 c2 c1 c0 rtrim
ITEST 0 rsense 5u
CRSENSE rsense 0 200f

* The operating point of the extracted rtrim hung after a temperature change, in the
* off paths of the TC bits, until every node got a 1 Tohm shunt (3.6 pA at most).
.option rshunt=1e12

* STARTING VALUES
* ITEST has no path to VSS until one switch of each TC bit conducts, so RTOP and the
* switch gates start where they settle, as in the running state of the macro benches.
.nodeset v(rsense)=0.14
.include tc_gates.inc

.control
set num_threads=1
save v(rsense)

* R AT -40, 27 AND 125 C
* Slopes are the straight line from -40 to 125 C over R at 27 C, in ppm/K. Codes 0 to 7 are
* TC codes at value code 16; 8 and 9 are value codes 0 and 31 at TC code 4.
let cold = vector(10)
let room = vector(10)
let hot = vector(10)
let setting = 0
while setting < 10
  if setting < 8
    let tc_now = setting
    let code_now = 16
  else
    let tc_now = 4
    let code_now = 31 * (setting - 8)
  end
  alterparam tc = $&tc_now
  alterparam code = $&code_now
  reset
  option temp=-40
  op
  let cold[setting] = v(rsense) / 5u
  option temp=27
  op
  let room[setting] = v(rsense) / 5u
  option temp=125
  op
  let hot[setting] = v(rsense) / 5u
  let setting = setting + 1
end
let slope = (hot - cold) / room / 165 * 1e6

* FIGURES
let fall = slope[0,6] - slope[1,7]
let tc_step_min_ppmk = vecmin(fall)
let tc_step_max_ppmk = vecmax(fall)
let tc_range_up_ppmk = slope[4] - slope[7]
let tc_range_down_ppmk = slope[0] - slope[4]
let deviation = (room[0,7] / room[4] - 1) * 100
let tc_r27_low_pct = vecmin(deviation)
let tc_r27_high_pct = vecmax(deviation)
let value_slope_shift_ppmk = abs(slope[8] - slope[9])
let r16_kohm = room[4] / 1000
let tc0_slope_ppmk = slope[0]
let tc1_slope_ppmk = slope[1]
let tc2_slope_ppmk = slope[2]
let tc3_slope_ppmk = slope[3]
let tc4_slope_ppmk = slope[4]
let tc5_slope_ppmk = slope[5]
let tc6_slope_ppmk = slope[6]
let tc7_slope_ppmk = slope[7]
echo "tc0_slope_ppmk = $&tc0_slope_ppmk"
echo "tc1_slope_ppmk = $&tc1_slope_ppmk"
echo "tc2_slope_ppmk = $&tc2_slope_ppmk"
echo "tc3_slope_ppmk = $&tc3_slope_ppmk"
echo "tc4_slope_ppmk = $&tc4_slope_ppmk"
echo "tc5_slope_ppmk = $&tc5_slope_ppmk"
echo "tc6_slope_ppmk = $&tc6_slope_ppmk"
echo "tc7_slope_ppmk = $&tc7_slope_ppmk"
let code0_slope_ppmk = slope[8]
let code31_slope_ppmk = slope[9]
echo "code0_slope_ppmk = $&code0_slope_ppmk"
echo "code31_slope_ppmk = $&code31_slope_ppmk"
echo "r16_kohm = $&r16_kohm"
echo "tc_step_min_ppmk = $&tc_step_min_ppmk"
echo "tc_step_max_ppmk = $&tc_step_max_ppmk"
echo "tc_range_up_ppmk = $&tc_range_up_ppmk"
echo "tc_range_down_ppmk = $&tc_range_down_ppmk"
echo "tc_r27_low_pct = $&tc_r27_low_pct"
echo "tc_r27_high_pct = $&tc_r27_high_pct"
echo "value_slope_shift_ppmk = $&value_slope_shift_ppmk"
.endc
.end
