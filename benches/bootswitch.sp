* bootswitch: Ron, track settling, droop in hold, start from an empty bootstrap cap, HD3

.param tclk = 416.667n
.param ttrack = 625n
.param ctop = 2.3p

* ctop stands for one side's array, and every droop case moves its bottom plate at the start of cycle 4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcms vcms 0 {vcm}
rcm vcms vcm 100

* clock-like controls through 50 ohm into kit buffers
.subckt ctl out in vdd vss
r1 in a 50
xb out a vdd vss sg13g2_buf_2
.ends

* ready: empty bootstrap cap, one clock cycle low, then track a 0 to 1.0 V step
vinr vinr_s 0 1.0
rinr vinr_s vinr 50
vsr smpr_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd} {tclk+ttrack} {vdd} {tclk+ttrack+1n} 0)
xsr smpr smpr_s vdd vss ctl
xr vinr topr smpr vss vcm vdd vss bootswitch
cr topr 0 {ctop}

* settle: same step with the bootstrap cap charged
vins vins_s 0 1.0
rins vins_s vins 50
xss smps smpr_s vdd vss ctl
vdds vdds 0 {vdd}
xs vins tops smps vss vcm vdds vss bootswitch
cs tops 0 {ctop}

* droop a: sample 0.02 V, top then moved to 0.77 V
vina vina_s 0 0.02
rina vina_s vina 50
vsd smpd_s 0 pwl(0 0 {tclk/2} 0 {tclk/2+1n} {vdd} {2*tclk} {vdd} {2*tclk+1n} 0)
vhd holdd_s 0 pwl(0 0 {3*tclk} 0 {3*tclk+1n} {vdd})
xsa smpa smpd_s vdd vss ctl
xha holda holdd_s vdd vss ctl
xa vina topa smpa holda vcm vdd vss bootswitch
ca topa bota {ctop}
vba bota_s 0 pwl(0 0 {3*tclk} 0 {3*tclk+1n} 0.75)
rba bota_s bota 50

* droop b: sample 0.98 V, top then moved down to about 0.38 V
vinb vinb_s 0 0.98
rinb vinb_s vinb 50
xsb smpb smpd_s vdd vss ctl
xhb holdb holdd_s vdd vss ctl
xb vinb topb smpb holdb vcm vdd vss bootswitch
cb topb botb {ctop}
vbb botb_s 0 pwl(0 0.75 {3*tclk} 0.75 {3*tclk+1n} 0.15)
rbb botb_s botb 50

* droop c: sample 0.35 V, top then moved up to about 1.1 V
vinc vinc_s 0 0.35
rinc vinc_s vinc 50
xsc smpc smpd_s vdd vss ctl
xhc holdc holdd_s vdd vss ctl
xc vinc topc smpc holdc vcm vdd vss bootswitch
cc topc botc {ctop}
vbc botc_s 0 pwl(0 0 {3*tclk} 0 {3*tclk+1n} 0.75)
rbc botc_s botc 50

* Ron: track while vin ramps up at 0.5 V/us and top is held 10 mV above it
vsn smpn_s 0 pwl(0 0 {tclk/2} 0 {tclk/2+1n} {vdd})
xsn smpn smpn_s vdd vss ctl
vinn vinn_s 0 pwl(0 0 1.5u 0 3.7u 1.1)
rinn vinn_s vinn 50
vtn topn_s 0 pwl(0 10m 1.5u 10m 3.7u 1.11)
rtn topn_s topn_r 50
vitn topn_r topn 0
xn vinn topn smpn vss vcm vdd vss bootswitch

* HD3: track a 100 kHz sine of -1 dBFS on the full array
vinh vinh_s 0 sin(0.5 0.446 100k 1u)
rinh vinh_s vinh 50
xsh smph smpn_s vdd vss ctl
xh vinh toph smph vss vcm vdd vss bootswitch
ch toph 0 {ctop}

.ic v(xr.boost)=0 v(xr.base)=0 v(xr.gate)=0 v(topr)=0
.ic v(xs.boost)={vdd} v(xs.base)=0 v(xs.gate)=0 v(tops)=0
.ic v(xa.boost)={vdd} v(xa.base)=0 v(xa.gate)=0 v(topa)=0.02 v(xa.mid)=0.02
.ic v(xb.boost)={vdd} v(xb.base)=0 v(xb.gate)=0 v(topb)=0.98 v(xb.mid)=0.98
.ic v(xc.boost)={vdd} v(xc.base)=0 v(xc.gate)=0 v(topc)=0.35 v(xc.mid)=0.35
.ic v(xn.boost)={vdd} v(xn.base)=0 v(xn.gate)=0
.ic v(xh.boost)={vdd} v(xh.base)=0 v(xh.gate)=0 v(toph)=0.5

.tran 1n 11.2u
.save i(vdds) v(vinr) v(topr) v(vins) v(tops) v(topa) v(topb) v(topc) v(xa.mid) v(xb.mid) v(xc.mid)
.save v(vina) v(vinb) v(vinc) v(vinn) v(topn) i(vitn) v(vinh) v(toph)

.control
run
let bad = 0

* Ron over vin 0 to 1.0 V, from the pins
let ron = abs((v(topn) - v(vinn)) / i(vitn))
let rmax = -1
meas tran rmax max ron from=1.5u to=3.5u
if rmax < 0
  let bad = bad + 1
else
  let ron_max_kohm = rmax / 1k
  echo ron_max_kohm = $&ron_max_kohm
end
foreach vin 0 0.25 0.5 0.75 1.0
  let r = -1
  let tv = 1.5u + $vin * 2u
  meas tran r find ron at=$&tv
  if r > 0
    let rk = r / 1k
    echo Ron at vin $vin V: $&rk kohm
  end
end

* track settling and the empty-cap start, 1 ns before the sampling edge
let vs = -1
let ts = -1
meas tran vs find v(vins) at=1.0407u
meas tran ts find v(tops) at=1.0407u
let vr = -1
let tr = -1
meas tran vr find v(vinr) at=1.0407u
meas tran tr find v(topr) at=1.0407u
if vs < 0 | ts < 0 | vr < 0 | tr < 0
  let bad = bad + 1
else
  let settle_lsb = abs(vs - ts) / 1.953m
  let ready_lsb = abs(vr - tr) / 1.953m
  echo settle_lsb = $&settle_lsb
  echo ready_lsb = $&ready_lsb
end
let err = abs(v(vins) - v(tops))
let tin = -1
meas tran tin when err=0.1953m fall=last from=0.42u to=1.04u
if tin < 0
  let bad = bad + 1
else
  let track_settle_ns = (tin - 416.667n) / 1n
  echo track_settle_ns = $&track_settle_ns
end

* supply current once settled, in track and in hold
let it = 1
let ih = 1
meas tran it avg i(vdds) from=0.9u to=1.0u
meas tran ih avg i(vdds) from=2.5u to=4.5u
if it > 0.5 | ih > 0.5
  let bad = bad + 1
else
  let idd_track_na = abs(it) / 1n
  let idd_hold_na = abs(ih) / 1n
  echo idd_track_na = $&idd_track_na
  echo idd_hold_na = $&idd_hold_na
end

* droop: drift from 20 ns after sampling to the end of cycle 3, plus cycles 4 to 12
let droop_lsb = -1
let mid_err_mv = -1
let pedestal_mv = -1
foreach case a b c
  let v1 = -9
  let v2 = -9
  let v3 = -9
  let v4 = -9
  let vm = -9
  meas tran v1 find v(top$case) at=853.3n
  meas tran v2 find v(top$case) at=1248n
  meas tran v3 find v(top$case) at=1280n
  meas tran v4 find v(top$case) at=5000n
  meas tran vm find v(x{$case}.mid) at=5000n
  if v1 < -1 | v2 < -1 | v3 < -1 | v4 < -1 | vm < -1
    let bad = bad + 1
  else
    let d = abs((v2 - v1) + (v4 - v3)) / 1.953m
    echo droop case $case: $&d LSB, top $&v1 to $&v4 V
    if d > droop_lsb
      let droop_lsb = d
    end
    let p = abs(v1 - v(vin$case)[0]) * 1000
    if p > pedestal_mv
      let pedestal_mv = p
    end
    let e = abs(vm - 0.5) * 1000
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

if bad > 0
  echo bootswitch bench: $&bad measurement(s) failed
  quit 1
end

* HD3 over one period of the tracked sine
linearize v(toph)
let w = 2 * pi * 100k
let win = (time ge 1.1u) & (time lt 11.1u)
let n = mean(win)
if n < 0.5
  echo bootswitch bench: no HD3 window
  quit 1
else
  let s1 = mean(win * v(toph) * sin(w * (time - 1u))) / n
  let c1 = mean(win * v(toph) * cos(w * (time - 1u))) / n
  let s3 = mean(win * v(toph) * sin(3 * w * (time - 1u))) / n
  let c3 = mean(win * v(toph) * cos(3 * w * (time - 1u))) / n
  let hd3_dbc = 10 * log10((s3 * s3 + c3 * c3) / (s1 * s1 + c1 * c1))
  echo hd3_dbc = $&hd3_dbc
end
.endc
.end
