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
* Bisection on the differential input, one decision a step, read 60 ns
* after the clock edge, well past the 40 ns decision limit. Eleven halvings
* of +-20 mV (about 10 sigma) leave a bracket of 0.02 mV. A bound that never
* moved means the flip lies outside the search, and an output pair that is
* not complementary at the reading means no decision, so both fail the run.
set failed = 0
foreach case 075 047 050 100
  if $case = 075
    set cm = 0.75
  end
  if $case = 047
    set cm = 0.47
  end
  if $case = 050
    set cm = 0.5
  end
  if $case = 100
    set cm = 1.0
  end
  set low = -0.02
  set high = 0.02
  set moved_low = 0
  set moved_high = 0
  foreach step 1 2 3 4 5 6 7 8 9 10 11
    let middle = ($low + $high)/2
    set middlev = "$&middle"
    alterparam cm = $cm
    alterparam vdiff = $middlev
    reset
    tran 0.1n 71n
    let decided = -1
    let other = -1
    meas tran decided find v(outp_buf) at=70n
    meas tran other find v(outn_buf) at=70n
    let half = v(vdd)[0]/2
    if decided < 0
      set failed = 1
    end
    if other < 0
      set failed = 1
    end
    if decided > half
      if other > half
        set failed = 1
      end
      set high = $middlev
      set moved_high = 1
    else
      if other < half
        set failed = 1
      end
      set low = $middlev
      set moved_low = 1
    end
  end
  if $moved_low = 0
    set failed = 1
  end
  if $moved_high = 0
    set failed = 1
  end
  let vos = 500*($low + $high)
  set vos_$case = "$&vos"
end

if $failed = 0
  echo "vos_mv = $vos_075"
  echo "vos_cm047_mv = $vos_047"
  echo "vos_cm050_mv = $vos_050"
  echo "vos_cm100_mv = $vos_100"
else
  echo "comparator_offset: no clean decision, or the flip lies outside the search"
end
.endc
.end
