* wake: pd released mid-run, then five conversions of stepped inputs

.include $ROOT/spice/sar_core.spice
.include $ROOT/spice/daptwostep.spice
.model sar_ctrl_model d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"

.param period = {1/2.4e6}
* cycle 1 of the first conversion starts on the third rising clk edge after pd falls
.param release = {20.1*period}
.param start = {release + (3 - 0.6)*period}
.param conv = {12*period}

* input X while pd rises, A from mid power-down, then B and A in turn
.param vdx = -0.8
.param vda = 0.8
.param vdb = -0.7

* supplies, reference and common mode through real impedance
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* clock and power-down, 50 ohm and 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rpd pd_src pd 50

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
rinp inp_src vinp 50
rinn inn_src vinn 50

* macro, with pin loads of one kit gate each
xadc vinp vinn vref vcm clk pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 eoc vdd vddd 0 daptwostep
xl0 d0_l d0 vddd 0 sg13g2_inv_1
xl1 d1_l d1 vddd 0 sg13g2_inv_1
xl2 d2_l d2 vddd 0 sg13g2_inv_1
xl3 d3_l d3 vddd 0 sg13g2_inv_1
xl4 d4_l d4 vddd 0 sg13g2_inv_1
xl5 d5_l d5 vddd 0 sg13g2_inv_1
xl6 d6_l d6 vddd 0 sg13g2_inv_1
xl7 d7_l d7 vddd 0 sg13g2_inv_1
xl8 d8_l d8 vddd 0 sg13g2_inv_1
xl9 d9_l d9 vddd 0 sg13g2_inv_1
xle eoc_l eoc vddd 0 sg13g2_inv_1

.csparam start = {start}
.csparam conv = {conv}
.csparam period = {period}
.csparam release = {release}
.csparam vdd_value = {vdd}
.csparam vda = {vda}
.csparam vdb = {vdb}

.tran 1n {start + 5*conv + period} 0 2n

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(eoc) i(vref) i(vcm) i(vdd)
run

* power-down current after the circuit has settled
let ta = release - 3u
let tb = release - 0.5u
let i_pd = 0
let i_analog = -i(vdd) - i(vref) - i(vcm)
meas tran i_pd avg i_analog from=$&ta to=$&tb
if i_pd = 0
  echo "wake: the power-down current measure failed"
  quit 1
end
echo "value pd_current $&i_pd" > wake_raw.txt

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
