* model parameters: unit capacitor, array wiring, comparator and switch loads against top voltage

.include $ROOT/spice/sar_core.spice
* the decision latch needs the same shunt as the whole converter (benches/macro.inc)
.option rshunt=1e12

.param bias = 0.5
.param ramp = 0.05

vdd vdd 0 {vdd}

* Every load below is ramped up by 50 mV in 1 us through its bias and back down.
* The current taken on the way down is subtracted, which removes leakage into the
* node (an off switch at 85 C leaks nA, as much as 70 fF of ramp current).

* unit: a copy of the array with its P bottom nets ramped and topp held at ground, so
* the current into topp over 256 is one unit with its share of the wiring between plates
xunit unit_top 0 unit_bot unit_bot unit_bot unit_bot unit_bot unit_bot unit_bot unit_bot
+ unit_bot unit_bot unit_bot unit_bot unit_bot unit_bot unit_bot unit_bot 0 0 0 0 dac_array
vunitramp unit_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
runit unit_src unit_bot 50
vunit unit_top 0 0

* Each bottom net on its own 50 mV ramp, 100 ns apart, with both tops held at ground on a
* further copy of the array: the currents into the tops give the net's capacitance onto
* its own top and onto the other one.
.subckt slot out index=0
vr out 0 pwl(0 0 {index*100n + 10n} 0 {index*100n + 60n} 0.05)
.ends
xs0 g_pm4 slot index=0
xs1 g_pm5 slot index=1
xs2 g_pm6 slot index=2
xs3 g_pm7 slot index=3
xs4 g_pm8 slot index=4
xs5 g_pm9 slot index=5
xs6 g_pm10 slot index=6
xs7 g_pl4 slot index=7
xs8 g_pl5 slot index=8
xs9 g_pl6 slot index=9
xs10 g_pl7 slot index=10
xs11 g_pl8 slot index=11
xs12 g_pl9 slot index=12
xs13 g_pl10 slot index=13
xs14 g_crest slot index=14
xs15 g_pa slot index=15
xs16 g_nm slot index=16
xs17 g_nl slot index=17
xs18 g_na slot index=18
xgroups g_topp g_topn g_pm4 g_pm5 g_pm6 g_pm7 g_pm8 g_pm9 g_pm10 g_pl4 g_pl5 g_pl6 g_pl7 g_pl8
+ g_pl9 g_pl10 g_crest g_pa g_nm g_nl g_na 0 dac_array
vgp g_topp 0 0
vgn g_topn 0 0

* topp ramped alone, topn standing at the bias, on another copy: the difference from the
* copy below, where both tops ramp together, is the coupling between the tops
xalone alone_topp alone_topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_array
valone alone_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
ralone alone_src alone_topp 50
vstandtop stand_top_src 0 {bias}
rstandtop stand_top_src alone_topn 50

* whole array, every bottom plate grounded, each top ramped by itself
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_array
vtopp topp_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rtopp topp_src topp 50
vtopn topn_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rtopn topn_src topn 50

* Each comparator input is ramped through the bias while the other one stands at it,
* with the clock low, as during every move. The comparator fires once first, as it does
* before every move: that turns about 3.5 fF of its input load into coupling between its
* inputs. The current into the standing input is that coupling, which drags a floating
* other top along, so the model takes it out of the load and carries it between the tops.
vclk clk_src 0 pwl(0 0 20n 0 21n {vdd} 60n {vdd} 61n 0)
rclk clk_src clk 50
vstand stand_src 0 {bias}
rstandp stand_src cp_inn_meter 50
vcmpcross cp_inn_meter cp_inn 0
rstandn stand_src cn_inp 50
vcmpp cp_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rcmpp cp_src cp_inp 50
vcmpn cn_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rcmpn cn_src cn_inn 50
xcmpp cp_inp cp_inn clk cp_outp cp_outn vdd 0 comparator
xcpp cp_outp_buf cp_outp vdd 0 sg13g2_buf_1
xcpn cp_outn_buf cp_outn vdd 0 sg13g2_buf_1
xcmpn cn_inp cn_inn clk cn_outp cn_outn vdd 0 comparator
xcnp cn_outp_buf cn_outp vdd 0 sg13g2_buf_1
xcnn cn_outn_buf cn_outn vdd 0 sg13g2_buf_1

* comparator deciding, its clock high and both inputs at one voltage: the current into
* one input is the gate current that a floating top loses for half of every cycle
vclkhigh clk_high 0 {vdd}
vleak leak_in 0 0.5
vleakmeter leak_in leak_inp 0
xcmpleak leak_inp leak_in clk_high leak_outp leak_outn vdd 0 comparator

* comparator with its decision latch, 0.25 mV either way at 0.7 V: how long it stays
* clocked after cclk rises, which is how long its inputs draw that current each cycle
vevclk ev_cclk 0 pwl(0 0 100n 0 101n {vdd} 308n {vdd} 309n 0 517n 0 518n {vdd})
vevp ev_inp 0 pwl(0 0.70025 300n 0.70025 301n 0.69975)
vevn ev_inn 0 0.7
xevcmp ev_inp ev_inn ev_clk ev_outp ev_outn vdd 0 comparator
xevlatch ev_cclk ev_outp ev_outn ev_clk ev_cmp vdd 0 decision_latch

* sampling switch in hold, seen from the top plate, its group net grounded
vsmp smp_src 0 0
rsmp smp_src smp 50
vhold hold_src 0 {vdd}
rhold hold_src hold 50
vsvin svin_src 0 {vcm}
rsvin svin_src svin 50
vsvcm svcm_src 0 {vcm}
rsvcm svcm_src svcm 100
vsgrp sgrp_src 0 0
rsgrp sgrp_src sgrp 50
vstop stop_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rstop stop_src stop 50
xsw svin stop sgrp smp hold svcm vdd 0 bootswitch

.tran 5n 2u

.control
set failed = 0
echo "* written by benches/model_blocks.sp" > blocks.txt

dc vleak 0 1.3 0.05
let leak = i(vleakmeter)
let points = length(leak)
if points < 27
  echo "model_blocks: the gate current sweep has $&points points, not 27"
  quit 1
end
let index = 0
foreach volts 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  let amp = leak[index]
  echo "comparator_leak_amp_at_$volts $&amp" >> blocks.txt
  let index = index + 1
end
foreach bias 0.00 0.25 0.50 0.75 1.00
  alterparam bias = $bias
  reset
  tran 5n 2u
  let slope = 0.05/1u
  foreach source vunit valone vtopp vtopn vcmpp vcmpn vstop vcmpcross
    let i_up = 0
    let i_down = 0
    meas tran i_up find i($source) at=0.5u
    meas tran i_down find i($source) at=1.5u
    if (i_up = 0) | (i_down = 0)
      echo "model_blocks: the current of $source at $bias V was not measured"
      set failed = 1
    end
    let c_$source = (i_down - i_up)/(2*slope)
  end
  let c_vunit = abs(c_vunit)/256
  if $bias = 0.50
    echo "unit_farad $&c_vunit" >> blocks.txt
    echo "array_p_farad $&c_vtopp" >> blocks.txt
    echo "array_p_alone_farad $&c_valone" >> blocks.txt
    echo "array_n_farad $&c_vtopn" >> blocks.txt
  end
  if $bias = 0.50
    let index = 0
    foreach net pm4 pm5 pm6 pm7 pm8 pm9 pm10 pl4 pl5 pl6 pl7 pl8 pl9 pl10 crest pa nm nl na
      let at = index*100n + 35n
      let i_p = 1
      let i_n = 1
      meas tran i_p find i(vgp) at=$&at
      meas tran i_n find i(vgn) at=$&at
      if (i_p = 1) | (i_n = 1)
        echo "model_blocks: the currents of net $net were not measured"
        set failed = 1
      end
      let c_p = abs(i_p)/(0.05/50n)
      let c_n = abs(i_n)/(0.05/50n)
      echo "group_p_farad_$net $&c_p" >> blocks.txt
      echo "group_n_farad_$net $&c_n" >> blocks.txt
      let index = index + 1
    end
  end
  echo "comparator_p_farad_at_$bias $&c_vcmpp" >> blocks.txt
  echo "comparator_cross_farad_at_$bias $&c_vcmpcross" >> blocks.txt
  echo "comparator_n_farad_at_$bias $&c_vcmpn" >> blocks.txt
  echo "switch_farad_at_$bias $&c_vstop" >> blocks.txt
end

tran 0.1n 700n
let half = v(vdd)[0]/2
let evaluation_1 = 0
let evaluation_2 = 0
meas tran evaluation_1 trig v(ev_cclk) val=$&half rise=1 targ v(ev_clk) val=$&half fall=1
meas tran evaluation_2 trig v(ev_cclk) val=$&half rise=2 targ v(ev_clk) val=$&half fall=2
meas tran decision_1 find v(ev_cmp) at=480n
meas tran decision_2 find v(ev_cmp) at=690n
if (evaluation_1 = 0) | (evaluation_2 = 0) | (decision_1 < half) | (decision_2 > half)
  echo "model_blocks: the comparator with its decision latch did not decide 1 then 0"
  set failed = 1
end
let evaluation = evaluation_1
if evaluation_2 > evaluation_1
  let evaluation = evaluation_2
end
echo "comparator_evaluation_second $&evaluation" >> blocks.txt

if $failed = 1
  quit 1
end
.endc
.end
