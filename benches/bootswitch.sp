* bootswitch: Ron, tracking, droop in hold, start from an empty bootstrap cap, sample and hold near Nyquist

* The supplies, controls, loads and the sine record (P and N sides) are in sampling.inc,
* with the record's run. Conversion 2 holds the droop cases and the group case samples
* its ramp in conversions 2 to 12.
.include $ROOT/benches/sampling.inc

* The short cases stop after their conversions and rest in hold, with grp parked.
* Fewer edges over the long record keep ngspice clear of the timestep failures
* described at .tran in sampling.inc.
vsmp2 smp2_s 0 pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tconv} 2)
vhold2 hold2_s 0 pulse({vdd} 0 0 1n 1n {3*tclk-1n} {tconv} 2)
vgnd2 gnd2_s 0 pulse({vdd} 0 {tclk/2} 1n 1n {1.5*tclk-1n} {tconv} 2)
vsmp12 smp12_s 0 pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tconv} 12)
vhold12 hold12_s 0 pulse({vdd} 0 0 1n 1n {3*tclk-1n} {tconv} 12)
vgnd12 gnd12_s 0 pulse({vdd} 0 {tclk/2} 1n 1n {1.5*tclk-1n} {tconv} 12)

* ready (r): empty bootstrap cap, one cycle low, then a 1.0 V input
* settle (s): same input step in conversion 2 with the cap charged
vinr vinr_s 0 1.0
rinr vinr_s vinr 50
vddr vddr vdd 0
xr vinr topr grpr smp2_s hold2_s gnd2_s vcm vddr vref vss case
vins vins_s 0 pwl(0 0 {tconv} 0 {tconv+1n} 1.0)
rins vins_s vins 50
vdds vdds vdd 0
xs vins tops grps smp2_s hold2_s gnd2_s vcm vdds vref vss case
xlr topr vcmb grpr vss side
xls tops vcmb grps vss side

* droop a: sample 0.02 V, top moved to about 0.77 V in cycle 4
* droop b: sample 0.98 V, top moved to about 0.36 V
vina vina_s 0 0.02
rina vina_s vina 50
vdda vdda vdd 0
xa vina topa grpa smp2_s hold2_s gnd2_s vcm vdda vref vss case
vba bota_s 0 pwl(0 0 {tconv+3*tclk} 0 {tconv+3*tclk+1n} 0.82 {2*tconv} 0.82 {2*tconv+1n} 0)
rba bota_s bota 50
vinb vinb_s 0 0.98
rinb vinb_s vinb 50
vddb vddb vdd 0
xb vinb topb grpb smp2_s hold2_s gnd2_s vcm vddb vref vss case
vbb botb_s 0 pwl(0 0.75 {tconv+3*tclk} 0.75 {tconv+3*tclk+1n} 0.15 {2*tconv} 0.15 {2*tconv+1n} 0.75)
rbb botb_s botb 50
xla topa bota grpa vss side
xlb topb botb grpb vss side

* droop c: sample 0.35 V, top moved to about 1.1 V
* group (g): input ramps from 0 to 1.0 V over 11 samples
vinc vinc_s 0 0.35
rinc vinc_s vinc 50
vddc vddc vdd 0
xc vinc topc grpc smp2_s hold2_s gnd2_s vcm vddc vref vss case
vbc botc_s 0 pwl(0 0 {tconv+3*tclk} 0 {tconv+3*tclk+1n} 0.85 {2*tconv} 0.85 {2*tconv+1n} 0)
rbc botc_s botc 50
ving ving_s 0 pwl(0 0 {tconv+1.5*tclk} 0 {11*tconv+1.5*tclk} 1.0)
ring ving_s ving 50
vddg vddg vdd 0
xg ving topg grpg smp12_s hold12_s gnd12_s vcm vddg vref vss case
xlc topc botc grpc vss side
xlg topg vcmb grpg vss side

* Ron (o): smp held high while vin ramps at 0.5 V/us, top and grp held 10 mV above vin
vsmpo smpo_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd} 3.8u {vdd} 3.801u 0)
vholdo holdo_s 0 pwl(0 0 3.9u 0 3.901u {vdd})
vgndo gndo_s 0 0
vino vino_s 0 pwl(0 0 1.5u 0 3.7u 1.1)
rino vino_s vino 50
vtop topo_s 0 pwl(0 10m 1.5u 10m 3.7u 1.11)
rtop topo_s topo_r 50
vitop topo_r topo 0
vgrp grpo_s 0 pwl(0 10m 1.5u 10m 3.7u 1.11)
rgrp grpo_s grpo_r 50
vigrp grpo_r grpo 0
vddo vddo vdd 0
xo vino topo grpo smpo_s holdo_s gndo_s vcm vddo vref vss case

.ic v(xr.xsw.boost)=0 v(xr.xsw.base)=0 v(xr.xsw.gate)=0 v(topr)=0 v(grpr)=0

.save i(vdds) v(vcmb)
.save v(vinr) v(topr) v(grpr) v(xr.xsw.gate) v(xr.xsw.mid) v(xr.xsw.boost) v(xr.xsw.base) v(xr.xsw.turn) v(xr.xsw.clamp) v(xr.xsw.smpb) v(xr.smp) v(xr.hold) v(vddr) v(vcm) v(vss)
.save v(vins) v(tops) v(grps) v(xs.xsw.gate) v(xs.xsw.mid) v(xs.xsw.boost) v(xs.xsw.base) v(xs.xsw.turn) v(xs.xsw.clamp) v(xs.xsw.smpb) v(xs.smp) v(xs.hold) v(vdds)
.save v(vina) v(topa) v(grpa) v(xa.xsw.gate) v(xa.xsw.mid) v(xa.xsw.boost) v(xa.xsw.base) v(xa.xsw.turn) v(xa.xsw.clamp) v(xa.xsw.smpb) v(xa.smp) v(xa.hold) v(vdda)
.save v(vinb) v(topb) v(grpb) v(xb.xsw.gate) v(xb.xsw.mid) v(xb.xsw.boost) v(xb.xsw.base) v(xb.xsw.turn) v(xb.xsw.clamp) v(xb.xsw.smpb) v(xb.smp) v(xb.hold) v(vddb)
.save v(vinc) v(topc) v(grpc) v(xc.xsw.gate) v(xc.xsw.mid) v(xc.xsw.boost) v(xc.xsw.base) v(xc.xsw.turn) v(xc.xsw.clamp) v(xc.xsw.smpb) v(xc.smp) v(xc.hold) v(vddc)
.save v(ving) v(topg) v(grpg) v(xg.xsw.gate) v(xg.xsw.mid) v(xg.xsw.boost) v(xg.xsw.base) v(xg.xsw.turn) v(xg.xsw.clamp) v(xg.xsw.smpb) v(xg.smp) v(xg.hold) v(vddg)
.save v(vino) v(topo) v(grpo) v(xo.xsw.gate) v(xo.xsw.mid) v(xo.xsw.boost) v(xo.xsw.base) v(xo.xsw.turn) v(xo.xsw.clamp) v(xo.xsw.smpb) v(xo.smp) v(xo.hold) v(vddo)
.save i(vitop) i(vigrp)

.control
* runs after the record's block in sampling.inc, which holds 'run'
let bad = 0
let lsb = 1.953m
let tclk = 416.667n
let tconv = 12 * tclk
let vcm_level = v(vcm)[0]

* Ron over vin 0 to 1.0 V, from the pins, for the top path and the group's switch
let ron = abs((v(topo) - v(vino)) / i(vitop))
let rong = abs((v(grpo) - v(vino)) / i(vigrp))
let rmax = -1
let gmax = -1
meas tran rmax max ron from=1.5u to=3.5u
meas tran gmax max rong from=1.5u to=3.5u
if rmax < 0 | gmax < 0
  let bad = bad + 1
else
  let ron_max_kohm = rmax / 1k
  let ron_grp_max_kohm = gmax / 1k
  echo ron_max_kohm = $&ron_max_kohm
  echo ron_grp_max_kohm = $&ron_grp_max_kohm
end
foreach vin 0 0.25 0.5 0.75 1.0
  let r = -1
  let rg = -1
  let tv = 1.5u + $vin * 2u
  meas tran r find ron at=$&tv
  meas tran rg find rong at=$&tv
  if r > 0 & rg > 0
    let rk = r / 1k
    let rgk = rg / 1k
    echo Ron at vin $vin V: top $&rk kohm, group $&rgk kohm
  end
end

* ready in conversion 1 and settle in conversion 2, 1 ns before smp falls
let tr1 = 1.5 * tclk - 1n
let ts1 = tconv + 1.5 * tclk - 1n
let vr = -1
let tr = -1
let vs = -1
let ts = -1
let gs = -1
meas tran vr find v(vinr) at=$&tr1
meas tran tr find v(topr) at=$&tr1
meas tran vs find v(vins) at=$&ts1
meas tran ts find v(tops) at=$&ts1
meas tran gs find v(grps) at=$&ts1
if vr < 0 | tr < 0 | vs < 0 | ts < 0 | gs < 0
  let bad = bad + 1
else
  let ready_lsb = abs(vr - tr) / lsb
  let settle_lsb = abs(vs - ts) / lsb
  let grp_settle_mv = abs(vs - gs) * 1000
  echo ready_lsb = $&ready_lsb
  echo settle_lsb = $&settle_lsb
  echo grp_settle_mv = $&grp_settle_mv
end
let err = abs(v(vins) - v(tops))
let band = lsb / 10
let t0 = tconv + tclk
let tin = -1
meas tran tin when err=$&band fall=last from=$&t0 to=$&ts1
if tin < 0
  let bad = bad + 1
else
  let track_settle_ns = (tin - t0) / 1n
  echo track_settle_ns = $&track_settle_ns
end

* supply current in conversion 2, late in tracking and over cycles 5 to 12
let it = 1
let ih = 1
let ta = tconv + 1.5 * tclk - 100n
let tb = tconv + 4 * tclk
let tc = 2 * tconv
meas tran it avg i(vdds) from=$&ta to=$&ts1
meas tran ih avg i(vdds) from=$&tb to=$&tc
if it > 0.5 | ih > 0.5
  let bad = bad + 1
else
  let idd_track_na = abs(it) / 1n
  let idd_hold_na = abs(ih) / 1n
  echo idd_track_na = $&idd_track_na
  echo idd_hold_na = $&idd_hold_na
end

* Droop from 20 ns after the sampling edge to the last decision, in three pieces
* between the group's move (cycle 3) and the bottom move (cycle 4). The 30 ns after
* each move are counted at the mean rate of the pieces. In the first piece grp
* floats and its driver's leakage lifts the top through the group's units without
* taking charge from it, so that share is removed with the top-to-grp ratio of
* the group's move in case b, where grp falls by almost 1 V.
let tsam = tconv + 1.5 * tclk
let tgrp = tconv + 2 * tclk
let tmov = tconv + 3 * tclk
let tend = tconv + 11.5 * tclk
let span = (tgrp - 2n - tsam - 20n) + (tmov - 2n - tgrp - 30n) + (tend - tmov - 30n)
let scale = (tend - tsam - 20n) / span
let droop_lsb = -1
let mid_err_mv = -1
let pedestal_mv = -1
let t2 = tgrp - 2n
let t3 = tgrp + 30n
let rb2 = -9
let rb3 = -9
let gb2 = -9
let gb3 = -9
meas tran rb2 find v(topb) at=$&t2
meas tran rb3 find v(topb) at=$&t3
meas tran gb2 find v(grpb) at=$&t2
meas tran gb3 find v(grpb) at=$&t3
let share = 0
if rb2 < -1 | rb3 < -1 | gb2 < -1 | gb3 < -1 | abs(gb3 - gb2) < 0.5
  let bad = bad + 1
else
  let share = (rb3 - rb2) / (gb3 - gb2)
  echo group share of the top in case b: $&share
end
foreach case a b c
  let v1 = -9
  let v2 = -9
  let v3 = -9
  let v4 = -9
  let v5 = -9
  let v6 = -9
  let vm = -9
  let vi = -9
  let t1 = tsam + 20n
  let t2 = tgrp - 2n
  let t3 = tgrp + 30n
  let t4 = tmov - 2n
  let t5 = tmov + 30n
  meas tran vi find v(vin$case) at=$&tsam
  meas tran v1 find v(top$case) at=$&t1
  meas tran v2 find v(top$case) at=$&t2
  meas tran v3 find v(top$case) at=$&t3
  meas tran v4 find v(top$case) at=$&t4
  meas tran v5 find v(top$case) at=$&t5
  meas tran v6 find v(top$case) at=$&tend
  meas tran vm find v(x{$case}.xsw.mid) at=$&tend
  let g1 = -9
  let g2 = -9
  meas tran g1 find v(grp$case) at=$&t1
  meas tran g2 find v(grp$case) at=$&t2
  if v1 < -1 | v2 < -1 | v3 < -1 | v4 < -1 | v5 < -1 | v6 < -1 | vm < -1 | vi < -1 | g1 < -1 | g2 < -1
    let bad = bad + 1
  else
    let d = abs((v2 - v1 - share * (g2 - g1)) + (v4 - v3) + (v6 - v5)) * scale / lsb
    echo droop case $case: $&d LSB, top $&v1 to $&v6 V
    if d > droop_lsb
      let droop_lsb = d
    end
    let p = abs(v1 - vi) * 1000
    if p > pedestal_mv
      let pedestal_mv = p
    end
    let e = abs(vm - vcm_level) * 1000
    if e > mid_err_mv
      let mid_err_mv = e
    end
  end
end
if droop_lsb >= 0
  echo droop_lsb = $&droop_lsb
  echo mid_err_mv = $&mid_err_mv
  echo pedestal_mv = $&pedestal_mv
end

* group input against vin at each sampling edge of the ramp, 0 to 1.0 V
let grp_err_mv = -1
let k = 1
while k < 12
  let tk = k * tconv + 1.5 * tclk - 1n
  let vk = -9
  let gk = -9
  meas tran vk find v(ving) at=$&tk
  meas tran gk find v(grpg) at=$&tk
  if vk < -1 | gk < -1
    let bad = bad + 1
  else
    let e = abs(vk - gk) * 1000
    if e > grp_err_mv
      let grp_err_mv = e
    end
  end
  let k = k + 1
end
if grp_err_mv >= 0
  echo grp_err_mv = $&grp_err_mv
end

* largest voltage between any two nodes of each bootswitch over the run
set smp = ".smp"
set hold = ".hold"
set gate = ".xsw.gate"
set mid = ".xsw.mid"
set boost = ".xsw.boost"
set base = ".xsw.base"
set turn = ".xsw.turn"
set clamp = ".xsw.clamp"
set smpb = ".xsw.smpb"
echo "case first second volts" > pairs
foreach case r s a b c g p n o
  let i = 0
  foreach first vin$case top$case grp$case x$case$smp x$case$hold vcm vdd$case vss x$case$gate x$case$mid x$case$boost x$case$base x$case$turn x$case$clamp x$case$smpb
    let j = 0
    foreach second vin$case top$case grp$case x$case$smp x$case$hold vcm vdd$case vss x$case$gate x$case$mid x$case$boost x$case$base x$case$turn x$case$clamp x$case$smpb
      if j > i
        let m = vecmax(abs(v($first) - v($second)))
        echo "$case $&i $&j $&m" >> pairs
      end
      let j = j + 1
    end
    let i = i + 1
  end
end

if bad > 0
  echo bootswitch bench: $&bad measurement(s) failed
  quit 1
end
.endc
.end
