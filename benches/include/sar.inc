* Tester clock, reset and test drive, with the SAR logic in d_cosim on the code lines
.param period=100n t_reset=150n t_test=300n

* tester clock and reset, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst rst_source rst_n 1k
vtest_drive test_drive 0 pwl(0 0 {t_test} 0 {t_test+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
rtest_drive test_drive test 1k

* scan-in load path held idle
vscan_in scan_in_source 0 0
rscan_in scan_in_source scan_in 1k
vload load_source 0 0
rload load_source load 1k

* trim logic
* Both bridge thresholds sit at vdd/2, because Verilog would count a pass through X as a second clock edge.
* d_cosim maps the first node of a vector onto its most significant bit.
.model sar_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sar_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=1n)
asar_in [load scan_in cmp test rst_n clk] [load_d scan_in_d cmp_d test_d rst_n_d clk_d] sar_in_bridge
asar [load_d scan_in_d cmp_d test_d rst_n_d clk_d] [done_d scan_d code4_d code3_d code2_d code1_d code0_d] sar_logic
asar_out [done_d scan_d code4_d code3_d code2_d code1_d code0_d]
+ [done scan_out logic4 logic3 logic2 logic1 logic0] sar_out_bridge
rlogic0 logic0 code0 1k
rlogic1 logic1 code1 1k
rlogic2 logic2 code2 1k
rlogic3 logic3 code3 1k
rlogic4 logic4 code4 1k

