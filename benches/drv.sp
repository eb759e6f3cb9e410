* drv: level settling on the largest load, overlap charge, leakage, vcm path Ron, out capacitance

.param cload = 1.15p

* supplies and references through 100 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vrefs 0 {vref}
rref vrefs vref_r 100
vmr vref_r vref 0
vcms vcms 0 {vcm}
rcm vcms vcm_r 100
vmc vcm_r vcm 0

* selects through 50 ohm into kit buffers
.subckt ctl out in vdd vss
r1 in a 50
xb out a vdd vss sg13g2_buf_2
.ends

* level sequence gnd cm ref gnd ref cm gnd, one change every 300 ns
* The old select falls 2 ns after the new one rises. Only the cell's own
* break-before-make then keeps two switches from conducting at once.
vsg sg_s 0 pwl(0 {vdd} 302n {vdd} 303n 0 900n 0 901n {vdd} 1202n {vdd} 1203n 0 1800n 0 1801n {vdd})
vsc sc_s 0 pwl(0 0 300n 0 301n {vdd} 602n {vdd} 603n 0 1500n 0 1501n {vdd} 1802n {vdd} 1803n 0)
vsr sr_s 0 pwl(0 0 600n 0 601n {vdd} 902n {vdd} 903n 0 1200n 0 1201n {vdd} 1502n {vdd} 1503n 0)
xsg sel_gnd sg_s vdd vss ctl
xsc sel_cm sc_s vdd vss ctl
xsr sel_ref sr_s vdd vss ctl
xd sel_ref sel_cm sel_gnd out vref vcm vdd vss drv
vml out load 0
cl load 0 {cload}

* vcm path Ron against out voltage, sel_cm held
vhi hi 0 {vdd}
vlo lo 0 0
xhc cm_on hi vdd vss ctl
xhl cm_off lo vdd vss ctl
vcm2 vcm2 0 {vcm}
vout2 out2_s 0 0.5
vmo out2_s out2 0
xr cm_off cm_on cm_off out2 vref vcm2 vdd vss drv

* out capacitance with every switch open
vout3 out3_s 0 dc 0.5 ac 1
vm3 out3_s out3 0
xc cm_off cm_off cm_off out3 vref vcm vdd vss drv

.tran 0.1n 2.8u
.save v(out) i(vml) i(vmr) i(vmc) i(vmo) v(out2) v(vcm2) i(vm3) v(vrefs) v(vcms)

.control
run
let bad = 0
let lsb = 1.953m
let band = lsb / 10

* Settling to 0.1 LSB of the level that the driver is selected to, as the bench's
* sources deliver it. A change that never comes within the band in its slot is
* printed with the whole slot.
let settle_ns = -1
let shoot_fc = -1
let level_err_mv = -1
let vref_level = v(vrefs)[0]
let vcm_level = v(vcms)[0]
compose edges values 300n 600n 900n 1200n 1500n 1800n
let levels = vector(6) * 0
let levels[0] = vcm_level
let levels[1] = vref_level
let levels[3] = vref_level
let levels[4] = vcm_level
* the source that is left at each change, 1 vref, 2 vcm, 3 ground
compose leaving values 3 2 1 3 1 2
let k = 0
while k < 6
  let t0 = edges[k]
  let t1 = t0 + 299n
  let lvl = levels[k]
  let vf = -9
  meas tran vf find v(out) at=$&t1
  let err = abs(v(out) - lvl)
  let tin = -1
  if vf > -1 & abs(vf - lvl) >= band
    let tin = t1
    echo change at $&t0: not within 0.1 LSB of $&lvl V by the end of its slot
  else
    meas tran tin when err=$&band fall=last from=$&t0 to=$&t1
  end
  let qr = 1
  let qc = 1
  let ql = 1
  let t2 = t0 + 200n
  meas tran qr integ i(vmr) from=$&t0 to=$&t2
  meas tran qc integ i(vmc) from=$&t0 to=$&t2
  meas tran ql integ i(vml) from=$&t0 to=$&t2
  if vf < -1 | tin < 0 | qr > 0.5 | qc > 0.5 | ql > 0.5
    let bad = bad + 1
  else
    let ts = (tin - t0) / 1n
    if ts > settle_ns
      let settle_ns = ts
    end
    let lerr = abs(vf - lvl) * 1000
    if lerr > level_err_mv
      let level_err_mv = lerr
    end
    * charge drawn from vref and vcm beyond the load's own
    if leaving[k] eq 1
      let q = qr
    end
    if leaving[k] eq 2
      let q = qc
    end
    if leaving[k] eq 3
      let q = qr + qc - ql
    end
    let qf = q / 1f
    if qf > shoot_fc
      let shoot_fc = qf
    end
    echo change at $&t0: settles in $&ts ns to $&vf V, charge beyond the load $&qf fC
  end
  let k = k + 1
end
if settle_ns >= 0
  echo settle_ns = $&settle_ns
  echo shoot_fc = $&shoot_fc
  echo level_err_mv = $&level_err_mv
end

* leakage from vref and vcm with sel_gnd asserted, 500 ns after the change
let ir = 1
let ic = 1
meas tran ir avg i(vmr) from=2.3u to=2.8u
meas tran ic avg i(vmc) from=2.3u to=2.8u
if ir > 0.5 | ic > 0.5
  let bad = bad + 1
else
  let leak_na = (abs(ir) + abs(ic)) / 1n
  echo leak_na = $&leak_na
end

if bad > 0
  echo drv bench: $&bad measurement(s) failed
  quit 1
end

* out capacitance with every switch open, at 1 MHz
ac lin 1 1meg 1meg
let cout_ff = abs(imag(i(vm3))) / (2 * pi * 1meg) / 1f
echo cout_ff = $&cout_ff

* vcm path Ron, (out - vcm) / current, the midpoint steps miss vcm by 5 mV
dc vout2 0.005 1.095 0.01
let ron = abs((v(out2) - v(vcm2)) / i(vmo)) / 1k
let rmax = -1
meas dc rmax max ron from=0.3 to=0.7
if rmax < 0
  echo drv bench: no vcm path Ron
  quit 1
end
let ron_cm_kohm_max = rmax
echo ron_cm_kohm_max = $&ron_cm_kohm_max
let k = 0
while k < 11
  let vo = 0.005 + k * 0.1
  let r = -1
  meas dc r find ron at=$&vo
  if r > 0
    echo vcm path Ron at out $&vo V: $&r kohm
  end
  let k = k + 1
end
.endc
.end
