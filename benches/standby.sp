TheTrimLNA trim sensing with TEST low: replicas, comparator, sampling flip-flop and mux
* leaf cells come from the configuration

* the sensing blocks with their real bias and DAC neighbours
vdd vdd 0 {vdd}
xbias vdd 0 vbp vb1 vbc vb5 ibias bias_cgm
xdac vdd 0 vbp vb4 0 0 0 0 vdd vdd test dac_id4
xreplica vdd 0 vb4 vb5 test vr3 vr4 replica
xcomparator vr3 vr4 decision ibias test vdd 0 comparator
xsample cmp cmp_b clk decision rst_n vdd 0 sg13g2_dfrbp_1
xmux vr4 vr3 atest test select vdd 0 test_mux
.probe i(xreplica,1) i(xcomparator,4) i(xcomparator,6) i(xsample,6) i(xmux,6)
* the core's bias bypass capacitors
xc_bias_bypass vb1 0 cap_cmim w=36.51u l=36.51u
xc_cascode_bypass vbc 0 cap_cmim w=36.51u l=36.51u
xc_sink_bypass vb5 0 cap_cmim w=36.51u l=36.51u
r_atest atest 0 10meg

* test low, tester clock still running
vtest test_source 0 0
rtest test_source test 1k
vsel select_source 0 0
rsel select_source select 1k
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
vrst rst_source 0 {vdd}
rrst rst_source rst_n 1k

.save xreplica:vdd#branch xcomparator:vdd#branch xcomparator:ibias#branch xsample:vdd#branch xmux:vdd#branch
.tran 1n 3u 0 2n
.control
run
.include $ROOT/benches/include/standby.inc
.endc
.end
