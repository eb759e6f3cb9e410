* tran: one warm-up conversion, then eight held inputs converted back to back on transistors

.include $ROOT/benches/macro.inc

* KLU and a 10 ns step limit. A relative tolerance of 1e-3 ran twice as fast, but with
* it the decision latch's two static latches jumped state within one long step at slow
* and gave wrong decisions (doc/failures.md, "Comparator gate current").
.option klu reltol=1e-4
.include $ROOT/benches/top_step.inc

.param period = {1/2.4e6}
* cycle 1 of the warm-up conversion starts on the third rising clk edge after pd falls
.param release = {2.1*period}
.param start = {release + (3 - 0.6)*period}
.param conv = {12*period}

* warm-up input in volts, differential around vcm; the control block sets the eight held
* inputs (both ends, then half an LSB either side of the steps at 0 and near plus and
* minus 0.5 V, placed by the gain of the step test) before the first of them
.param vdw = 0.8
vinp inp_src 0 pwl(0 {vcm + vdw/2})
vinn inn_src 0 pwl(0 {vcm - vdw/2})

* Drawn unit capacitor, from a copy of the array at this corner: every P bottom net on a
* 1 V/us ramp with topp held at ground, so topp's current over 256 is one unit with its
* share of the wiring between a unit's plates.
xunit unit_top 0 unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp
+ unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp unit_ramp 0 0 0 0 dac_array
vramp unit_ramp 0 pwl(0 0 1u 1)
vunit unit_top 0 0

.csparam start = {start}
.csparam conv = {conv}
.csparam period = {period}
.csparam vdd_value = {vdd}
.csparam vcm_value = {vcm}
.csparam vdw = {vdw}

.control
save v(step_p) v(step_n) v(step_topp) v(step_topn)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(eoc) i(vref) i(vcm) i(vdd) i(vddd) i(vunit)
let tstop = start + 9*conv + period
stop when time = 1.05u
tran 1n $&tstop 0 10n

* Gain from the step test, 1/r - 18/256, with r the differential step of the tops for
* a step of one side's bottom plates (its own top's move less the other top's).
let before = 0
let after = 0
let other = 0
let still = 0
let bottom = 0
meas tran before find v(step_topp) at=490n
meas tran after find v(step_topp) at=640n
meas tran other find v(step_topn) at=490n
meas tran still find v(step_topn) at=640n
meas tran bottom find v(step_p) at=640n
let ratio_p = (after - before - still + other)/bottom
meas tran before find v(step_topn) at=790n
meas tran after find v(step_topn) at=940n
meas tran other find v(step_topp) at=790n
meas tran still find v(step_topp) at=940n
meas tran bottom find v(step_n) at=940n
let ratio_n = (after - before - still + other)/bottom
if (ratio_p < 0.8) | (ratio_p > 1) | (ratio_n < 0.8) | (ratio_n > 1)
  echo "tran: the step test failed, ratios $&ratio_p and $&ratio_n"
  quit 1
end
let gain = (1/ratio_p + 1/ratio_n)/2 - 18/256
echo "value step_gain $&gain" > tran_raw.txt

* inputs aimed half an LSB either side of the steps, set before the first of them
let lsb = 2/1024/gain
let inputs = vector(9)
let inputs[0] = vdw
let inputs[1] = 1.0
let inputs[2] = -1.0
let inputs[3] = 0.5/gain + lsb/2
let inputs[4] = -0.5/gain - lsb/2
let inputs[5] = lsb/2
let inputs[6] = 0.5/gain - lsb/2
let inputs[7] = -0.5/gain + lsb/2
let inputs[8] = -lsb/2
let points_p = vector(34)
let points_n = vector(34)
let points_p[1] = vcm_value + inputs[0]/2
let points_n[1] = vcm_value - inputs[0]/2
let k = 1
while k < 9
  let i = 4*k - 2
  let ta = start + k*conv + 10e-9
  let points_p[i] = ta
  let points_n[i] = ta
  let points_p[i + 1] = vcm_value + inputs[k - 1]/2
  let points_n[i + 1] = vcm_value - inputs[k - 1]/2
  let points_p[i + 2] = ta + 1e-9
  let points_n[i + 2] = ta + 1e-9
  let points_p[i + 3] = vcm_value + inputs[k]/2
  let points_n[i + 3] = vcm_value - inputs[k]/2
  let k = k + 1
end
alter @vinp[pwl] = points_p
alter @vinn[pwl] = points_n
resume

let t0 = start + conv
let t8 = start + 9*conv
let q_vref = 0
let q_vcm = 0
let q_vdd = 0
let q_vddd = 0
let i_unit = 0
meas tran q_vref integ i(vref) from=$&t0 to=$&t8
meas tran q_vcm integ i(vcm) from=$&t0 to=$&t8
meas tran q_vdd integ i(vdd) from=$&t0 to=$&t8
meas tran q_vddd integ i(vddd) from=$&t0 to=$&t8
meas tran i_unit find i(vunit) at=0.5u
if (q_vref = 0) | (q_vcm = 0) | (q_vdd = 0) | (q_vddd = 0) | (i_unit = 0)
  echo "tran: a charge measure failed"
  quit 1
end
let unit = abs(i_unit)/1e6/256
let qr = -q_vref
let qc = -q_vcm
let qd = -q_vdd
let qdd = -q_vddd
let dur = t8 - t0
echo "value unit_farad $&unit" >> tran_raw.txt
echo "value charge_vref $&qr" >> tran_raw.txt
echo "value charge_vcm $&qc" >> tran_raw.txt
echo "value charge_vdd $&qd" >> tran_raw.txt
echo "value charge_vddd $&qdd" >> tran_raw.txt
echo "value vdd $&vdd_value" >> tran_raw.txt
echo "value duration $&dur" >> tran_raw.txt
let n = 0
while n < 8
  let ts = start + (n + 2)*conv + period/2
  let vdn = inputs[n + 1]
  * a failed measure keeps the old value, so start every bit undefined
  let b9 = vdd_value/2
  let b8 = b9
  let b7 = b9
  let b6 = b9
  let b5 = b9
  let b4 = b9
  let b3 = b9
  let b2 = b9
  let b1 = b9
  let b0 = b9
  let be = b9
  meas tran b9 find v(d9) at=$&ts
  meas tran b8 find v(d8) at=$&ts
  meas tran b7 find v(d7) at=$&ts
  meas tran b6 find v(d6) at=$&ts
  meas tran b5 find v(d5) at=$&ts
  meas tran b4 find v(d4) at=$&ts
  meas tran b3 find v(d3) at=$&ts
  meas tran b2 find v(d2) at=$&ts
  meas tran b1 find v(d1) at=$&ts
  meas tran b0 find v(d0) at=$&ts
  meas tran be find v(eoc) at=$&ts
  echo "conversion $&n $&vdn $&b9 $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0 $&be $&vdd_value" >> tran_raw.txt
  let n = n + 1
end
.endc
.end
