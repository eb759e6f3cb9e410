sar_ctrl d_cosim smoke run

* Two conversions with cmp = cclk and a pattern of period 8 clk cycles (4 high). The
* first conversion starts on the third rising clk edge after pd falls at 1 us, and
* the codes come out as 481 and 542. Selects that span the three output ports of the
* wrapper are checked as well: pm4 at ground in power-down, pl4 and nm at vcm in cycle
* 4 of the first conversion (P lifted), nm at vref in cycle 4 of the second, the P
* group off in cycle 2 and on ground in cycle 3, and smp only in the high half of cycle 2.

.param tclk = 416.667n

vclk clk 0 pulse(0 1.2 {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
vpd pd 0 pwl(0 1.2 1u 1.2 1.001u 0)
vpat pat 0 pulse(0 1.2 {0.1 * tclk} 1n 1n {4 * tclk} {8 * tclk})

* inputs
ain [clk pd pat] [clk_d pd_d pat_d] to_digital
.model to_digital adc_bridge in_low = 0.6 in_high = 0.6

* comparator stand-in, low while cclk is low
acmp [cclk_d pat_d] cmp_d and_gate
.model and_gate d_and

* control, input list cmp pd clk, output list eoc dout[9:0] cclk hold smp sel[56:0]
actrl [cmp_d pd_d clk_d]
+ [
+ eoc_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ cclk_d hold_d smp_d sel56 sel55 sel54 sel53 sel52 sel51
+ sel50 sel49 sel48 sel47 sel46 sel45 sel44 sel43
+ sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21
+ sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ ] control
.model control d_cosim simulation = "$ROOT/build/cosim/sar_ctrl_cosim.so"

* outputs
aout [eoc_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ cclk_d hold_d smp_d sel2 sel22 sel45 sel46 sel53]
+ [eoc dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ cclk hold smp pm4_gnd pl4_cm nm_ref nm_cm pa_gnd] to_analog
.model to_analog dac_bridge out_low = 0 out_high = 1.2

.control
tran 2n 12.3u
let code_1 = 0
let code_2 = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran first_$bit find v(dout$bit) at = 7.083u
  meas tran second_$bit find v(dout$bit) at = 12.083u
  let code_1 = 2 * code_1 + (first_$bit gt 0.6)
  let code_2 = 2 * code_2 + (second_$bit gt 0.6)
end
meas tran eoc_1 find v(eoc) at = 7.083u
meas tran eoc_2 find v(eoc) at = 12.083u
meas tran parked find v(pm4_gnd) at = 0.5u
meas tran p_lifted find v(pl4_cm) at = 3.3u
meas tran n_held find v(nm_cm) at = 3.3u
meas tran n_lifted find v(nm_ref) at = 8.3u
meas tran group_off find v(pa_gnd) at = 2.6u
meas tran group_down find v(pa_gnd) at = 2.9u
meas tran tracking find v(smp) at = 2.4u
meas tran sampled find v(smp) at = 2.6u
let strobe_errors = (eoc_1 lt 0.6) + (eoc_2 lt 0.6)
let select_errors = (parked lt 0.6) + (p_lifted lt 0.6) + (n_held lt 0.6) + (n_lifted lt 0.6)
let select_errors = select_errors + (group_off gt 0.6) + (group_down lt 0.6) + (tracking lt 0.6) + (sampled gt 0.6)
echo "strobe_errors = $&strobe_errors"
echo "select_errors = $&select_errors"
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
.endc

.end
