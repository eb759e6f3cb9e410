* Sample and hold of a sine near Nyquist on the bootswitch, P and N sides: the record
* of the bootswitch bench, which the model bench also runs alone for its sampling error.
* Writes 'samples' (the input at each sampling edge and the held top) and 'share' (the
* group's share of the top) for benches/bootswitch.py.

.param tclk = 416.667n
.param tconv = {12*tclk}
.param amp = 0.446
.param fin = {31/(64*tconv)}

* Conversion k starts at (k - 1) tconv. The group's driver parks grp at ground in the
* first half of cycle 1 and from cycle 3 on, smp is high in the first half of cycle 2
* and hold from cycle 4 to the end. Conversion 1 charges the bootstrap caps and the
* sine record takes one sample in each of conversions 2 to 65.

* supplies, vcm for the clamps and vcm for the bottom plates apart
vdd vdd 0 {vdd}
vss vss 0 0
* vcm for the clamps straight from its source: behind 100 ohm and 10 pF its node stopped
* ngspice with a timestep too small (see .tran), and the clamps draw only leakage from it
vcms vcm 0 {vcm}
vcmbs vcmbs 0 {vcm}
rcmb vcmbs vcmb 100
vrefs vrefs 0 {vref}
rref vrefs vref 100

* wiring of the reference nets to the cells
xwcmb vcmb vss cparasitic C=100f
xwref vref vss cparasitic C=100f

* controls through 50 ohm into kit buffers
.subckt ctl out in vdd vss
r1 in a 50
xb out a vdd vss sg13g2_buf_2
.ends
vsmp smp_s 0 pulse(0 {vdd} {tclk} 1n 1n {tclk/2-1n} {tconv})
vhold hold_s 0 pulse({vdd} 0 0 1n 1n {3*tclk-1n} {tconv})
vgnd gnd_s 0 pulse({vdd} 0 {tclk/2} 1n 1n {1.5*tclk-1n} {tconv})

* One side of the array as load: 238 units to the bottom plates and 18 on grp, in
* kit MIM capacitors of the same area and edge, with the array's wire loads. We lump
* the units because with the 256-unit array cell as load the held tops drifted by
* about 0.1 mV/us while the bootswitch drew 3 pA, a numerical effect of the units'
* series resistors that a few lumped capacitors do not show.
.subckt side top bot grp vss
xmain top bot cap_cmim w=37.786e-6 l=37.786e-6
xgroup top grp cap_cmim w=10.353e-6 l=10.353e-6
xwtop top vss cparasitic C=23f
xwbot bot vss cparasitic C=21.5f
xwgrp grp vss cparasitic C=1.6f
.ends

* One bootswitch per case, each with its own buffers, supply meter and group driver.
* The node order of every case is the same, because the post script reads the
* largest voltage between nodes by position.
.subckt case vin top grp smp_s hold_s gnd_s vcm vdd vref vss
xs smp smp_s vdd vss ctl
xh hold hold_s vdd vss ctl
xg sel_gnd gnd_s vdd vss ctl
xd vss vss sel_gnd grp vref vcm vdd vss drv
xsw vin top grp smp hold vcm vdd vss bootswitch
.ends

* sample and hold of a -1 dBFS sine, 31 periods in 64 samples, P and N sides
vinp vinp_s 0 sin({vcm} {amp} {fin})
rinp vinp_s vinp 50
vddp vddp vdd 0
xp vinp topp grpp smp_s hold_s gnd_s vcm vddp vref vss case
vinn vinn_s 0 sin({vcm} {-amp} {fin})
rinn vinn_s vinn 50
vddn vddn vdd 0
xn vinn topn grpn smp_s hold_s gnd_s vcm vddn vref vss case
* The lower side's bottom plates rise by vcm on cycle 4 of each sample, as in the
* converter, so a low sample is not left near ground against the clamped midpoint.
vlift lift 0 pulse(0 1 {3*tclk} 1n 1n {9*tclk-2n} {tconv})
blp botp_s 0 v = {vcm} + {vcm}*v(lift)*u(-sin(2*pi*{fin}*(floor(time/{tconv})*{tconv} + 1.5*{tclk})))
blnb botn_s 0 v = {vcm} + {vcm}*v(lift)*u(sin(2*pi*{fin}*(floor(time/{tconv})*{tconv} + 1.5*{tclk})))
rbp botp_s botp 50
rbn botn_s botn 50
xlp topp botp grpp vss side
xln topn botn grpn vss side

* With a largest step of 20 ns ngspice stopped with a timestep too small a few ns
* after some sampling edges, at a different edge for every small change of the deck.
* With 10 ns it still stopped so at some corners after the deck's elements were only
* reordered, on node vcm, then behind 100 ohm and 10 pF. A 1 Tohm shunt on every node
* and vcm straight from its source let it finish at the three corners and at three of
* the four crossings; maxord=2, trapezoidal integration, gmin 1e-11, vntol 1e-5 and
* abstol 1e-10 each moved the stop elsewhere (doc/failures.md, "Bootswitch bench
* numerics"). The shunt adds under 4 uV (0.002 LSB) of droop to the 1.2 pF held top
* over a conversion, linear in the top's voltage.
.option rshunt=1e12
.tran 0.5n 325.5u 0 10n
.save v(vcm)
.save v(vinp) v(topp) v(grpp) v(xp.xsw.gate) v(xp.xsw.mid) v(xp.xsw.boost) v(xp.xsw.base) v(xp.xsw.turn) v(xp.xsw.clamp) v(xp.xsw.smpb) v(xp.smp) v(xp.hold) v(vddp)
.save v(vinn) v(topn) v(grpn) v(xn.xsw.gate) v(xn.xsw.mid) v(xn.xsw.boost) v(xn.xsw.base) v(xn.xsw.turn) v(xn.xsw.clamp) v(xn.xsw.smpb) v(xn.smp) v(xn.hold) v(vddn)
.save v(vinp_s) v(vinn_s)

.control
run
let bad = 0
let tclk = 416.667n
let tconv = 12 * tclk
let vcm_level = v(vcm)[0]

* The group's share of the top, from the P side's group move (grp from vin to ground
* on cycle 3) in the sample of the highest input, sample 52 at 0.946 V.
let tg = 52 * tconv + 2 * tclk
let t2 = tg - 2n
let t3 = tg + 30n
let tp2 = -9
let tp3 = -9
let gp2 = -9
let gp3 = -9
meas tran tp2 find v(topp) at=$&t2
meas tran tp3 find v(topp) at=$&t3
meas tran gp2 find v(grpp) at=$&t2
meas tran gp3 find v(grpp) at=$&t3
if tp2 < -1 | tp3 < -1 | gp2 < -1 | gp3 < -1 | abs(gp3 - gp2) < 0.8
  echo "sampling record: the group move of sample 52 is missing or under 0.8 V"
  let bad = bad + 1
else
  let record_share = (tp3 - tp2) / (gp3 - gp2)
  echo record group share of the top: $&record_share
  echo "share $&record_share" > share
end

* Held record: vin at each sampling edge, read at the source because the switch kicks
* its pin through the 50 ohm at that very edge, and the top at the last decision (end
* of cycle 12), less the lower side's lift on cycle 4, measured across its edge. (ngspice
* reads ne, eq, gt and the like as operators, hence the underscored names.)
echo "vcm $&vcm_level" > samples
echo "index vin_p held_p vin_n held_n" >> samples
let k = 1
while k < 65
  let tk = k * tconv + 1.5 * tclk + 0.5n
  let ta = k * tconv + 3 * tclk - 2n
  let tb = k * tconv + 3 * tclk + 30n
  let te = (k + 1) * tconv - 3n
  let ip = -9
  let vn = -9
  let p_a = -9
  let p_b = -9
  let p_e = -9
  let n_a = -9
  let n_b = -9
  let n_e = -9
  meas tran ip find v(vinp_s) at=$&tk
  meas tran vn find v(vinn_s) at=$&tk
  meas tran p_a find v(topp) at=$&ta
  meas tran p_b find v(topp) at=$&tb
  meas tran p_e find v(topp) at=$&te
  meas tran n_a find v(topn) at=$&ta
  meas tran n_b find v(topn) at=$&tb
  meas tran n_e find v(topn) at=$&te
  if ip < -1 | vn < -1 | p_a < -1 | p_b < -1 | p_e < -1 | n_a < -1 | n_b < -1 | n_e < -1
    let bad = bad + 1
  else
    let hp = p_e - (p_b - p_a)
    let hn = n_e - (n_b - n_a)
    echo "$&k $&ip $&hp $&vn $&hn" >> samples
  end
  let k = k + 1
end
if bad > 0
  echo sampling record: $&bad measurement(s) failed
  quit 1
end
.endc
