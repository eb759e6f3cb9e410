* model parameters: unit capacitor, array with its wiring, comparator and switch loads

vdd vdd 0 {vdd}

* unit capacitor, 1 V/us ramp
xunit unit_top 0 cap_cmim w=2.4e-6 l=2.4e-6
vunit unit_top 0 pwl(0 0 1u 1)

* whole array, every bottom plate grounded, tops ramped 0.5 to 0.6 V
xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_array
vtopp topp 0 pwl(0 0.5 1u 0.6)
vtopn topn 0 pwl(0 0.5 1u 0.6)

* comparator input with the clock low, as during every DAC move
vclk clk 0 0
vcinn cinn 0 0.5
vcinp cinp 0 pwl(0 0.5 1u 0.6)
xcmp cinp cinn clk outp outn vdd 0 comparator
xbp outp_buf outp vdd 0 sg13g2_buf_1
xbn outn_buf outn vdd 0 sg13g2_buf_1

* sampling switch in hold, seen from the top plate
vsmp smp 0 0
vhold hold 0 {vdd}
vsvin svin 0 0.5
vsvcm svcm 0 0.5
vstop stop 0 pwl(0 0.5 1u 0.6)
xsw svin stop smp hold svcm vdd 0 bootswitch

.tran 5n 1u

.control
run
let i_unit = 0
let i_topp = 0
let i_topn = 0
let i_comparator = 0
let i_switch = 0
meas tran i_unit find i(vunit) at=0.5u
meas tran i_topp find i(vtopp) at=0.5u
meas tran i_topn find i(vtopn) at=0.5u
meas tran i_comparator find i(vcinp) at=0.5u
meas tran i_switch find i(vstop) at=0.5u
if (i_unit = 0) | (i_topp = 0) | (i_topn = 0) | (i_comparator = 0) | (i_switch = 0)
  echo "model_blocks: a current measure failed"
  quit 1
end
let c_unit = abs(i_unit)/1e6
let c_topp = abs(i_topp)/1e5
let c_topn = abs(i_topn)/1e5
let c_comparator = abs(i_comparator)/1e5
let c_switch = abs(i_switch)/1e5
echo "unit_farad $&c_unit" > blocks.txt
echo "array_p_farad $&c_topp" >> blocks.txt
echo "array_n_farad $&c_topn" >> blocks.txt
echo "comparator_farad $&c_comparator" >> blocks.txt
echo "switch_farad $&c_switch" >> blocks.txt
.endc
.end
