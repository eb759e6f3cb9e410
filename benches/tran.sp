* tran: eight held inputs converted back to back on transistors

.include $ROOT/spice/sar_core.spice
.include $ROOT/spice/daptwostep.spice
.model sar_ctrl_model d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"

.param period = {1/2.4e6}
* cycle 1 of the first conversion starts on the third rising clk edge after pd falls
.param release = {2.1*period}
.param start = {release + (3 - 0.6)*period}
.param conv = {12*period}

* inputs in volts, differential, around vcm
.param vd0 = 0.8
.param vd1 = 0.48
.param vd2 = -0.8
.param vd3 = 0.92
.param vd4 = -0.92
.param vd5 = 0.0031
.param vd6 = 0.2537
.param vd7 = -0.5113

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

* each input changes early in cycle 1, while the tops float
vinp inp_src 0 pwl(0 {vcm + vd0/2}
+ {start + 1*conv + 10n} {vcm + vd0/2} {start + 1*conv + 11n} {vcm + vd1/2}
+ {start + 2*conv + 10n} {vcm + vd1/2} {start + 2*conv + 11n} {vcm + vd2/2}
+ {start + 3*conv + 10n} {vcm + vd2/2} {start + 3*conv + 11n} {vcm + vd3/2}
+ {start + 4*conv + 10n} {vcm + vd3/2} {start + 4*conv + 11n} {vcm + vd4/2}
+ {start + 5*conv + 10n} {vcm + vd4/2} {start + 5*conv + 11n} {vcm + vd5/2}
+ {start + 6*conv + 10n} {vcm + vd5/2} {start + 6*conv + 11n} {vcm + vd6/2}
+ {start + 7*conv + 10n} {vcm + vd6/2} {start + 7*conv + 11n} {vcm + vd7/2})
vinn inn_src 0 pwl(0 {vcm - vd0/2}
+ {start + 1*conv + 10n} {vcm - vd0/2} {start + 1*conv + 11n} {vcm - vd1/2}
+ {start + 2*conv + 10n} {vcm - vd1/2} {start + 2*conv + 11n} {vcm - vd2/2}
+ {start + 3*conv + 10n} {vcm - vd2/2} {start + 3*conv + 11n} {vcm - vd3/2}
+ {start + 4*conv + 10n} {vcm - vd3/2} {start + 4*conv + 11n} {vcm - vd4/2}
+ {start + 5*conv + 10n} {vcm - vd4/2} {start + 5*conv + 11n} {vcm - vd5/2}
+ {start + 6*conv + 10n} {vcm - vd5/2} {start + 6*conv + 11n} {vcm - vd6/2}
+ {start + 7*conv + 10n} {vcm - vd6/2} {start + 7*conv + 11n} {vcm - vd7/2})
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

* drawn unit capacitor, measured at this corner
xunit unit_top 0 cap_cmim w=2.4e-6 l=2.4e-6
vunit unit_top 0 pwl(0 0 1u 1)

.csparam start = {start}
.csparam conv = {conv}
.csparam period = {period}
.csparam vdd_value = {vdd}
.csparam vd0 = {vd0}
.csparam vd1 = {vd1}
.csparam vd2 = {vd2}
.csparam vd3 = {vd3}
.csparam vd4 = {vd4}
.csparam vd5 = {vd5}
.csparam vd6 = {vd6}
.csparam vd7 = {vd7}

.tran 1n {start + 8*conv + period} 0 2n

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(eoc) i(vref) i(vcm) i(vdd) i(vunit)
run
let t0 = start
let t8 = start + 8*conv
let q_vref = 0
let q_vcm = 0
let q_vdd = 0
let i_unit = 0
meas tran q_vref integ i(vref) from=$&t0 to=$&t8
meas tran q_vcm integ i(vcm) from=$&t0 to=$&t8
meas tran q_vdd integ i(vdd) from=$&t0 to=$&t8
meas tran i_unit find i(vunit) at=0.5u
if (q_vref = 0) | (q_vcm = 0) | (q_vdd = 0) | (i_unit = 0)
  echo "tran: a charge measure failed"
  quit 1
end
let unit = abs(i_unit)/1e6
let qr = -q_vref
let qc = -q_vcm
let qd = -q_vdd
let dur = t8 - t0
echo "value unit_farad $&unit" > tran_raw.txt
echo "value charge_vref $&qr" >> tran_raw.txt
echo "value charge_vcm $&qc" >> tran_raw.txt
echo "value charge_vdd $&qd" >> tran_raw.txt
echo "value vdd $&vdd_value" >> tran_raw.txt
echo "value duration $&dur" >> tran_raw.txt
let inputs = vector(8)
let inputs[0] = vd0
let inputs[1] = vd1
let inputs[2] = vd2
let inputs[3] = vd3
let inputs[4] = vd4
let inputs[5] = vd5
let inputs[6] = vd6
let inputs[7] = vd7
let n = 0
while n < 8
  let ts = start + (n + 1)*conv + period/2
  let vdn = inputs[n]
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
