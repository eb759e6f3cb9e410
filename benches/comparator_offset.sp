comparator offset against common mode, one mismatch sample

.param tper=416.667n thigh=208.333n
.param vdiff=0 cm=0.75

* supplies, the output buffers on their own, and clock
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n {thigh-1n} {tper})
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
* Bisection on the differential input over one decision each. The search
* starts from +-40 mV, about 20 sigma, and stops after 14 halvings (5 uV).
set failed = 0
foreach case 075 050 100
  if $case = 075
    set cm = 0.75
  end
  if $case = 050
    set cm = 0.5
  end
  if $case = 100
    set cm = 1.0
  end
  set low = -0.04
  set high = 0.04
  foreach bound $low $high
    alterparam cm = $cm
    alterparam vdiff = $bound
    reset
    tran 0.1n 218n
    meas tran decided find v(outp_buf) at=217n
    meas tran other find v(outn_buf) at=217n
    let half = v(vdd)[0]/2
    if $bound > 0
      if decided < half
        set failed = 1
      end
      if other > half
        set failed = 1
      end
    else
      if decided > half
        set failed = 1
      end
      if other < half
        set failed = 1
      end
    end
  end
  foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let middle = ($low + $high)/2
    set middlev = "$&middle"
    alterparam cm = $cm
    alterparam vdiff = $middlev
    reset
    tran 0.1n 218n
    meas tran decided find v(outp_buf) at=217n
    let half = v(vdd)[0]/2
    if decided > half
      set high = $middlev
    else
      set low = $middlev
    end
  end
  let vos = 500*($low + $high)
  set vos_$case = "$&vos"
end

if $failed = 0
  echo "vos_mv = $vos_075"
  echo "vos_cm050_mv = $vos_050"
  echo "vos_cm100_mv = $vos_100"
else
  echo "comparator_offset: the search bounds do not bracket the flip"
end
.endc
.end
