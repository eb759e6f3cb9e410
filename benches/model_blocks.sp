* model parameters: unit capacitor, array wiring, comparator and switch loads against top voltage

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

* whole array, every bottom plate grounded, each top ramped by itself
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_array
vtopp topp_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rtopp topp_src topp 50
vtopn topn_src 0 pwl(0 {bias-ramp/2} 1u {bias+ramp/2} 2u {bias-ramp/2})
rtopn topn_src topn 50

* Each comparator input is ramped through the bias while the other one stands at
* it, as in cycles 4 to 12 where one top moves and the other stands, so the
* coupling between the inputs is counted. The clock is low, as during every move.
vclk clk_src 0 0
rclk clk_src clk 50
vstand stand_src 0 {bias}
rstandp stand_src cp_inn 50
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
foreach bias 0.00 0.25 0.50 0.75 1.00
  alterparam bias = $bias
  reset
  tran 5n 2u
  let slope = 0.05/1u
  foreach source vunit vtopp vtopn vcmpp vcmpn vstop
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
    echo "array_n_farad $&c_vtopn" >> blocks.txt
  end
  echo "comparator_p_farad_at_$bias $&c_vcmpp" >> blocks.txt
  echo "comparator_n_farad_at_$bias $&c_vcmpn" >> blocks.txt
  echo "switch_farad_at_$bias $&c_vstop" >> blocks.txt
end
if $failed = 1
  quit 1
end
.endc
.end
