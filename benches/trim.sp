TheTrimLNA on-chip I_D4 search with the SAR logic in d_cosim, 10 MHz clock
.include $ROOT/benches/include/lna.inc

.param r0=0.45 t_release=7u
.probe i(xdut,5) i(xdut,6)

* quiet input
vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.include $ROOT/benches/include/sar.inc

.save v(done) v(test) v(code0) v(code1) v(code2) v(code3) v(code4) xdut:vdd_sf#branch xdut:vss_pf#branch
* the search ends about 6.45 us; steps are set by the clock edges, so 10 ns is the cap
.tran 1n 7u 0 10n

* core ratio at the reset code, and after the search while test still forces I_D4 on
.meas tran sf_untrimmed avg xdut:vdd_sf#branch from=0.7u to=0.95u
.meas tran pf_untrimmed avg xdut:vss_pf#branch from=0.7u to=0.95u
.meas tran sf_trimmed avg xdut:vdd_sf#branch from=6.6u to=6.95u
.meas tran pf_trimmed avg xdut:vss_pf#branch from=6.6u to=6.95u
.meas tran untrimmed_error_pct param='100*abs(abs(pf_untrimmed/sf_untrimmed)/r0-1)'
.meas tran ratio_error_pct param='100*abs(abs(pf_trimmed/sf_trimmed)/r0-1)'

* search length and result
.meas tran t_test_high when v(test)={vdd/2} rise=1
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran cycles param='floor((t_done-t_test_high)/period+0.5)'
.meas tran code4_level find v(code4) at=6.95u
.meas tran code3_level find v(code3) at=6.95u
.meas tran code2_level find v(code2) at=6.95u
.meas tran code1_level find v(code1) at=6.95u
.meas tran code0_level find v(code0) at=6.95u
.meas tran code param='16*(code4_level>vdd/2)+8*(code3_level>vdd/2)+4*(code2_level>vdd/2)+2*(code1_level>vdd/2)+(code0_level>vdd/2)'
.end
