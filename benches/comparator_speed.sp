comparator decision time, energy and kickback

.param tper=416.667n thigh=208.333n
.param vdiff=0.977m cm=0.75 vsup={vdd}
.csparam vcorner={vdd}

* supplies, the output buffers on their own, and clock
vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vclk clk_src 0 pulse(0 {vsup} 10n 1n 1n {thigh-1n} {tper})
rclk clk_src clk 50

* top plates: 2.3 pF to driven bottom plates, DC level through 10 Mohm
vbot bot 0 0
rbotp bot botp 100
rbotn bot botn 100
xcp inp botp cparasitic C=2.3p
xcn inn botn cparasitic C=2.3p
vsp setp 0 {cm+vdiff/2}
vsn setn 0 {cm-vdiff/2}
rsp setp inp 10meg
rsn setn inn 10meg

xdut inp inn clk outp outn vdd 0 comparator
xbp outp_buf outp vddb 0 sg13g2_buf_1
xbn outn_buf outn vddb 0 sg13g2_buf_1

.control
set worst_decision = 0
set worst_energy = 0
set worst_kick = 0
set worst_leak = 0
set failed = 0
set corner_vdd = "$&vcorner"

* at the corner's supply and again at 1.08 V, the low end
foreach vsup $corner_vdd 1.08
foreach cm 0.45 0.75 1.05
  foreach sign 1 -1
    alterparam vsup = $vsup
    alterparam cm = $cm
    alterparam vdiff = $sign*0.977m
    reset
    tran 0.05n 425n
    let half = v(vdd)[0]/2
    let vin = v(inp) - v(inn)
    let vkick = vin - vin[0]
    meas tran kick_pos max vkick from=9n to=420n
    meas tran kick_neg min vkick from=9n to=420n
    let kick = abs(kick_pos)
    if abs(kick_neg) > kick
      let kick = abs(kick_neg)
    end
    let kick_mv = 1000*kick
    let td = -1
    if $sign > 0
      meas tran td trig v(clk) val=half rise=1 targ v(outp_buf) val=half rise=1
      meas tran right find v(outp_buf) at=217n
      meas tran wrong find v(outn_buf) at=217n
    else
      meas tran td trig v(clk) val=half rise=1 targ v(outn_buf) val=half rise=1
      meas tran right find v(outn_buf) at=217n
      meas tran wrong find v(outp_buf) at=217n
    end
    meas tran resetp find v(outp_buf) at=415n
    meas tran resetn find v(outn_buf) at=415n
    * energy over one whole cycle, clock pin included, buffers excluded
    let pvdd = -v(vdd)*i(vdd)
    let pclk = -v(clk_src)*i(vclk)
    meas tran evdd integ pvdd from=5n to=421.667n
    meas tran eclk integ pclk from=5n to=421.667n
    meas tran ileak avg i(vdd) from=380n to=410n
    let energy_fj = 1e15*(evdd + eclk)
    let leak_na = -1e9*ileak
    let td_ns = 1e9*td
    echo "run vdd=$vsup cm=$cm sign=$sign td_ns=$&td_ns energy_fj=$&energy_fj kick_mv=$&kick_mv leak_na=$&leak_na"
    if td < 0
      set failed = 1
    end
    if right < half
      set failed = 1
    end
    if wrong > half
      set failed = 1
    end
    if resetp > half
      set failed = 1
    end
    if resetn > half
      set failed = 1
    end
    if td_ns > $worst_decision
      set worst_decision = "$&td_ns"
    end
    if energy_fj > $worst_energy
      set worst_energy = "$&energy_fj"
    end
    if kick_mv > $worst_kick
      set worst_kick = "$&kick_mv"
    end
    if leak_na > $worst_leak
      set worst_leak = "$&leak_na"
    end
  end
end
end

if $failed = 0
  echo "decision_ns = $worst_decision"
  echo "energy_fj = $worst_energy"
  echo "kickback_mv = $worst_kick"
  echo "idle_na = $worst_leak"
else
  echo "comparator_speed: a run did not decide correctly"
end
.endc
.end
