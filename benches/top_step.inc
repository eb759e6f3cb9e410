* step test of both top plates on a second copy of the array and its loads
* Both tops track 0.5 V and are released. Every P bottom plate steps up by 0.25 V at
* 500 ns and back at 650 ns while N stands, then every N bottom plate does the same at
* 800 ns, so both sides step from the same state. The comparator fires once before
* each step, as it does before every move of a conversion, because its tail node
* floats while the clock is low and its input capacitance depends on where it sits.

vstep_in step_in_src 0 0.5
rstep_in step_in_src step_in 50
vstep_smp step_smp_src 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0)
rstep_smp step_smp_src step_smp_r 50
xstep_smp step_smp step_smp_r vdd 0 sg13g2_buf_1
vstep_hold step_hold_src 0 pwl(0 0 400n 0 401n {vdd})
rstep_hold step_hold_src step_hold_r 50
xstep_hold step_hold step_hold_r vdd 0 sg13g2_buf_1
vstep_clk step_clk_src 0 pwl(0 0 420n 0 421n {vdd} 460n {vdd} 461n 0 720n 0 721n {vdd} 760n {vdd} 761n 0)
rstep_clk step_clk_src step_clk_r 50
xstep_clk step_clk step_clk_r vdd 0 sg13g2_buf_1
vstep_p step_p_src 0 pwl(0 0 500n 0 501n 0.25 650n 0.25 651n 0)
rstep_p step_p_src step_p 50
vstep_n step_n_src 0 pwl(0 0 800n 0 801n 0.25 950n 0.25 951n 0)
rstep_n step_n_src step_n 50

* array with the P group and bottoms on step_p, the N ones on step_n
xstep_dac step_topp step_topn step_p step_p step_p step_p step_p step_p step_p
+ step_p step_p step_p step_p step_p step_p step_p step_p step_p step_n step_n step_n 0 dac_array

* loads of the tops as in sar_core
xstep_sp step_in step_topp step_p step_smp step_hold vcm vdd 0 bootswitch
xstep_sn step_in step_topn step_n step_smp step_hold vcm vdd 0 bootswitch
xstep_cmp step_topp step_topn step_clk step_outp step_outn vdd 0 comparator
xstep_bp step_outp_buf step_outp vdd 0 sg13g2_buf_1
xstep_bn step_outn_buf step_outn vdd 0 sg13g2_buf_1
