* balance: top-plate ratio of each side from a step of its bottom plates

.include $ROOT/benches/top_step.inc

vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 100

.control
save v(step_p) v(step_n) v(step_topp) v(step_topn)
tran 1n 1.05u 0 2n
let before = 0
let after = 0
let bottom = 0
let still = 0
meas tran before find v(step_topp) at=490n
meas tran after find v(step_topp) at=640n
meas tran bottom find v(step_p) at=640n
let ratio_p = (after - before)/bottom
meas tran before find v(step_topn) at=790n
meas tran after find v(step_topn) at=940n
meas tran bottom find v(step_n) at=940n
let ratio_n = (after - before)/bottom
* the N top while P steps, coupling between the tops
meas tran before find v(step_topn) at=490n
meas tran still find v(step_topn) at=640n
let coupling = (still - before)/0.25
if (ratio_p < 0.8) | (ratio_p > 1) | (ratio_n < 0.8) | (ratio_n > 1)
  echo "balance: the step test failed, ratios $&ratio_p and $&ratio_n"
  quit 1
end
let mismatch = 100*(ratio_p/ratio_n - 1)
let cp_p = 256*(1/ratio_p - 1)
let cp_n = 256*(1/ratio_n - 1)
let gain = (1/ratio_p + 1/ratio_n)/2 - 18/256
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "top_parasitic_p_units = $&cp_p"
echo "top_parasitic_n_units = $&cp_n"
echo "top_coupling = $&coupling"
echo "gain = $&gain"
echo "ratio_mismatch_pct = $&mismatch"
.endc
.end
