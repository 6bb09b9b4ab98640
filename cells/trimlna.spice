* TheTrimLNA analog top: core, level loop, bias, I_D4 DAC, trim replicas, comparator, sampling flip-flop, test mux
.subckt trimlna rf_in rf_out vdd vss vdd_sf vss_pf en_pf test clk rst_n atest_sel atest code0 code1 code2 code3 code4 cmp

* signal path
xcore rf_in rf_out vdd vss vdd_sf vss_pf vb1 vbc vb4 vb5 vbleed lna_core
xlevel vdd vss vbp rf_out vbleed level_loop

* bias and I_D4 DAC
xbias vdd vss vbp vb1 vbc vb5 ibias bias_cgm
xdac vdd vss vbp vb4 dac0 dac1 dac2 dac3 dac4 en_pf test dac_id4

* code lines through kit buffers
xbuf0 dac0 code0 vdd vss sg13g2_buf_1
xbuf1 dac1 code1 vdd vss sg13g2_buf_1
xbuf2 dac2 code2 vdd vss sg13g2_buf_1
xbuf3 dac3 code3 vdd vss sg13g2_buf_1
xbuf4 dac4 code4 vdd vss sg13g2_buf_1

* trim sensing
xreplica vdd vss vb4 vb5 test vr3 vr4 replica
xcomparator vr3 vr4 decision ibias test vdd vss comparator
xsample cmp cmp_b clk decision rst_n vdd vss sg13g2_dfrbp_1
xmux vr4 vr3 atest test atest_sel vdd vss test_mux

* wire loads
c_wire_vb4 vb4 vss 30f
c_wire_vb1 vb1 vss 30f
c_wire_vbc vbc vss 30f
c_wire_vb5 vb5 vss 30f
c_wire_vbleed vbleed vss 30f
c_wire_vbp vbp vss 60f
c_wire_vr3 vr3 vss 20f
c_wire_vr4 vr4 vss 20f
.ends trimlna
