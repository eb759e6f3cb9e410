* whole-converter bench: supplies, clock, power-down and the macro with its pin loads
* The deck defines period and release, and the input sources inp_src and inn_src.

.include $ROOT/spice/sar_core.spice
.include $ROOT/spice/daptwostep.spice

* The decision latch holds either state with both comparator outputs low, so without a
* shunt on every node the operating point at typical does not converge. 1 Tohm takes
* 1 pA from a top at 1 V.
.option rshunt=1e12
.model sar_ctrl_model d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so"

* supplies, reference and common mode through real impedance
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* clock and power-down, 50 ohm and 1 ns edges
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
rpd pd_src pd 50

* inputs from 50 ohm
rinp inp_src vinp 50
rinn inn_src vinn 50

* macro, with pin loads of one kit gate each
xadc vinp vinn vref vcm clk pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 eoc vdd vddd 0 daptwostep
xl0 d0_l d0 vddd 0 sg13g2_inv_1
xl1 d1_l d1 vddd 0 sg13g2_inv_1
xl2 d2_l d2 vddd 0 sg13g2_inv_1
xl3 d3_l d3 vddd 0 sg13g2_inv_1
xl4 d4_l d4 vddd 0 sg13g2_inv_1
xl5 d5_l d5 vddd 0 sg13g2_inv_1
xl6 d6_l d6 vddd 0 sg13g2_inv_1
xl7 d7_l d7 vddd 0 sg13g2_inv_1
xl8 d8_l d8 vddd 0 sg13g2_inv_1
xl9 d9_l d9 vddd 0 sg13g2_inv_1
xle eoc_l eoc vddd 0 sg13g2_inv_1
