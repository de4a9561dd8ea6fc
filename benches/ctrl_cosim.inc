* tidysine_ctrl in d_cosim

* Sample the logic inputs
* Both thresholds sit at vddd/2 to avoid an X state, because Icarus takes 0->X->1 on CLK as two
* rising edges and an X on PD or RST_N as a reset edge that clocks the flops.
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
actrl_in [CLK RST_N PD TEST TSEL1 TSEL0 BIAS_OK_L VDDD_OK_L]
+ [ctrl_clk ctrl_rst_n ctrl_pd ctrl_test ctrl_tsel1 ctrl_tsel0 ctrl_bias_ok ctrl_vddd_ok] ctrl_in

* Run the compiled logic
* Vectors connect MSB first (tsel[1] ahead of tsel[0], te[3] ahead of te[0]).
* Run one transient per ngspice process. A second tran, or a missing .vvp, leaves the logic
* with no ports and the outputs held low, and ngspice only warns of mismatched port counts.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tidysine_ctrl.vvp"] delay=1n
actrl [ctrl_clk ctrl_rst_n ctrl_pd ctrl_test ctrl_tsel1 ctrl_tsel0 ctrl_bias_ok ctrl_vddd_ok]
+ [ctrl_bias_en ctrl_te3 ctrl_te2 ctrl_te1 ctrl_te0 ctrl_ready] ctrl_logic

* Drive the logic outputs
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
actrl_out [ctrl_bias_en ctrl_te0 ctrl_te1 ctrl_te2 ctrl_te3 ctrl_ready]
+ [BIAS_EN TE0 TE1 TE2 TE3 READY] ctrl_out
