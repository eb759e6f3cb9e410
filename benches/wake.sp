* wake: pd released mid-run, then five conversions of stepped inputs

.include $ROOT/benches/macro.inc

* KLU and a 10 ns step limit. A relative tolerance of 1e-3 ran twice as fast, but with
* it the decision latch's two static latches jumped state within one long step at slow
* and gave wrong decisions (doc/failures.md, "Comparator gate current").
.option klu reltol=1e-4

.param period = {1/2.4e6}
* cycle 1 of the first conversion starts on the third rising clk edge after pd falls
.param release = {20.1*period}
.param start = {release + (3 - 0.6)*period}
.param conv = {12*period}

* input X while pd rises, A from mid power-down, then B and A in turn
.param vdx = -0.8
.param vda = 0.8
.param vdb = -0.7

* steps of most of full scale during power-down and between conversions
vinp inp_src 0 pwl(0 {vcm + vdx/2} {release/2} {vcm + vdx/2} {release/2 + 1n} {vcm + vda/2}
+ {start + 1*conv + 10n} {vcm + vda/2} {start + 1*conv + 11n} {vcm + vdb/2}
+ {start + 2*conv + 10n} {vcm + vdb/2} {start + 2*conv + 11n} {vcm + vda/2}
+ {start + 3*conv + 10n} {vcm + vda/2} {start + 3*conv + 11n} {vcm + vdb/2}
+ {start + 4*conv + 10n} {vcm + vdb/2} {start + 4*conv + 11n} {vcm + vda/2})
vinn inn_src 0 pwl(0 {vcm - vdx/2} {release/2} {vcm - vdx/2} {release/2 + 1n} {vcm - vda/2}
+ {start + 1*conv + 10n} {vcm - vda/2} {start + 1*conv + 11n} {vcm - vdb/2}
+ {start + 2*conv + 10n} {vcm - vdb/2} {start + 2*conv + 11n} {vcm - vda/2}
+ {start + 3*conv + 10n} {vcm - vda/2} {start + 3*conv + 11n} {vcm - vdb/2}
+ {start + 4*conv + 10n} {vcm - vdb/2} {start + 4*conv + 11n} {vcm - vda/2})

.csparam start = {start}
.csparam conv = {conv}
.csparam period = {period}
.csparam release = {release}
.csparam vdd_value = {vdd}
.csparam vda = {vda}
.csparam vdb = {vdb}

.tran 1n {start + 5*conv + period} 0 10n

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(eoc) i(vref) i(vcm) i(vdd) i(vddd)
run

* power-down current after the circuit has settled
let ta = release - 3u
let tb = release - 0.5u
let i_pd = 0
let i_pd_vddd = 0
let i_analog = -i(vdd) - i(vref) - i(vcm)
let i_logic = -i(vddd)
meas tran i_pd avg i_analog from=$&ta to=$&tb
meas tran i_pd_vddd avg i_logic from=$&ta to=$&tb
if (i_pd = 0) | (i_pd_vddd = 0)
  echo "wake: a power-down current measure failed"
  quit 1
end
echo "value pd_current $&i_pd" > wake_raw.txt
echo "value pd_current_vddd $&i_pd_vddd" >> wake_raw.txt

let inputs = vector(5)
let inputs[0] = vda
let inputs[1] = vdb
let inputs[2] = vda
let inputs[3] = vdb
let inputs[4] = vda
let n = 0
while n < 5
  let ts = start + (n + 1)*conv + period/2
  let vdn = inputs[n]
  let k = n + 1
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
  echo "conversion $&k $&vdn $&b9 $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0 $&be $&vdd_value" >> wake_raw.txt
  let n = n + 1
end
.endc
.end
