comparator input-referred noise estimate over common mode and supply

.param tper=416.667n thigh=208.333n
.param vdiff=1m cm=0.75 vsup={vdd}
.csparam vcorner={vdd}

* supplies, the output buffers on their own, and clock
vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vclk clk_src 0 pulse(0 {vsup} 10n 1n 1n {thigh-1n} {tper})
vclkdc clk_src clk_dc 0
rclk clk_dc clk 50 noisy=0

* top plates on driven bottom plates; bench resistors are noiseless so
* that only the comparator shows in the spectra
vbot bot 0 0
rbotp bot botp 100 noisy=0
rbotn bot botn 100 noisy=0
xcp inp botp cparasitic C=2.3p
xcn inn botn cparasitic C=2.3p
vsp setp 0 dc {cm+vdiff/2} ac 1
vsn setn 0 {cm-vdiff/2}
rsp setp inp 100 noisy=0
rsn setn inn 100 noisy=0

xdut inp inn clk outp outn vdd 0 comparator
xbp outp_buf outp vddb 0 sg13g2_buf_1
xbn outn_buf outn vddb 0 sg13g2_buf_1

* Freezing the first stage. The inductors hold the integrating nodes at a
* DC level in the operating point. The spectra are input-referred, so their
* admittance at the lowest noise frequencies does not change the result.
* A larger inductance stops the transient at the fast corner. In the
* transient they sit at the precharge level and carry no current.
lhp xdut.dp holdp 1e3
lhn xdut.dn holdn 1e3
vholdp holdp 0 {vsup}
vholdn holdn 0 {vsup}

* Driving the latch input for its own noise run: the resistors are open
* until the control section shorts them
rdrvp xdut.dp drvp 1e15 noisy=0
rdrvn xdut.dn drvn 1e15 noisy=0
vdrvp drvp 0 {vsup}
vlatch drvn drvp dc 0 ac 1

.control
* Every common mode runs at the corner's supply and again at 1.08 V, where
* the first stage has the least headroom at high common mode.
set failed = 0
set corner_vdd = "$&vcorner"
set supply = corner
foreach vsup $corner_vdd 1.08
  foreach case 047 050 075 100
    if $case = 047
      set cm = 0.47
    end
    if $case = 050
      set cm = 0.5
    end
    if $case = 075
      set cm = 0.75
    end
    if $case = 100
      set cm = 1.0
    end

    * integration time and gain from one decision
    alterparam cm = $cm
    alterparam vsup = $vsup
    reset
    alter rdrvp r = 1e15
    alter rdrvn r = 1e15
    alter vclkdc dc = 0
    tran 0.02n 60n
    let vddv = v(vdd)[0]
    let half = vddv/2
    let vin = v(inp) - v(inn)
    let stage1 = v(xdut.dn) - v(xdut.dp)
    let latch = abs(v(outp) - v(outn))
    let tclk = -1
    let tsmall = -1
    let tlarge = -1
    meas tran tclk when v(clk)=half rise=1
    meas tran tsmall when latch=0.01 rise=1
    meas tran tlarge when latch=0.1 rise=1
    if tclk < 0
      set failed = 1
    end
    if tsmall < 0
      set failed = 1
    end
    if tlarge < 0
      set failed = 1
    end
    meas tran split_at find stage1 at=tsmall
    meas tran vin_at find vin at=tsmall
    meas tran dp_at find v(xdut.dp) at=tsmall
    meas tran dn_at find v(xdut.dn) at=tsmall
    let tint = tsmall - tclk
    let gain = split_at/vin_at
    let tau = (tlarge - tsmall)/ln(10)
    let dvint = vddv - (dp_at + dn_at)/2
    let vmid = vddv - dvint/2
    let vhand = vddv - dvint
    set vddset = "$&vddv"
    set vmidset = "$&vmid"
    set vhandset = "$&vhand"
    echo "vdd = $&vddv" > stage_{$case}_{$supply}
    echo "tint = $&tint" >> stage_{$case}_{$supply}
    echo "gain = $&gain" >> stage_{$case}_{$supply}
    echo "tau = $&tau" >> stage_{$case}_{$supply}
    echo "dvint = $&dvint" >> stage_{$case}_{$supply}
    echo "run vdd=$vsup cm=$cm tint=$&tint gain=$&gain tau=$&tau dvint=$&dvint"

    * first stage, frozen at mid-integration with the clock high
    alter vclkdc dc = -$vddset
    alter vholdp dc = $vmidset
    alter vholdn dc = $vmidset
    op
    let dpop = v(xdut.dp)
    echo "op vdd=$vsup cm=$cm dp=$&dpop tail=$&v(xdut.tail)"
    noise v(xdut.dn, xdut.dp) vsp dec 20 1k 100G
    setplot previous
    wrdata first_{$case}_{$supply} inoise_spectrum
    destroy all

    * latch, its input held at the handover level
    alter vholdp dc = $vhandset
    alter vholdn dc = $vhandset
    alter vdrvp dc = $vhandset
    alter rdrvp r = 1m
    alter rdrvn r = 1m
    op
    let split = abs(v(outp) - v(outn))
    echo "op vdd=$vsup cm=$cm outp=$&v(outp) outn=$&v(outn)"
    if split > 1m
      set failed = 1
    end
    noise v(outp, outn) vlatch dec 20 1k 100G
    setplot previous
    wrdata latch_{$case}_{$supply} inoise_spectrum
    destroy all
  end
  set supply = low
end

if $failed = 1
  echo "comparator_noise: the transient or an operating point is unusable"
  quit 1
end
.endc
.end
