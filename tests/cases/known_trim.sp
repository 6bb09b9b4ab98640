Known-answer record for the trim search figures: PWL branch currents, code and logic lines

.param vdd=1.2
vdd vdd 0 {vdd}

* 10 MHz clock, test rising at 500 ns, done rising 27 cycles later
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vtest test 0 pwl(0 0 500n 0 501n {vdd})
vdone done 0 pwl(0 0 3.2u 0 3.201u {vdd})

* Code 16 up to the bit 3 trial at 1.1 us, 24 and 20 while the search runs, the final
* 13 (01101) from 2.7 us, and 31 once done has risen, so that a read at any other
* time gives another code.
vcode4 code4 0 pwl(0 {vdd} 1.1u {vdd} 1.101u {vdd} 1.5u {vdd} 1.501u {vdd} 2.7u {vdd} 2.701u 0 3.3u 0 3.301u {vdd})
vcode3 code3 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.5u {vdd} 1.501u 0 2.7u 0 2.701u {vdd} 3.3u {vdd} 3.301u {vdd})
vcode2 code2 0 pwl(0 0 1.1u 0 1.101u 0 1.5u 0 1.501u {vdd} 2.7u {vdd} 2.701u {vdd} 3.3u {vdd} 3.301u {vdd})
vcode1 code1 0 pwl(0 0 1.1u 0 1.101u 0 1.5u 0 1.501u 0 2.7u 0 2.701u 0 3.3u 0 3.301u {vdd})
vcode0 code0 0 pwl(0 0 1.1u 0 1.101u 0 1.5u 0 1.501u 0 2.7u 0 2.701u {vdd} 3.3u {vdd} 3.301u {vdd})

* Stand-in for the top cell's supply pins. I_D3 is 1.5 mA before test rises, then
* 1.4 mA with I_D4 at 0.6 mA up to the bit 3 trial (ratio 0.428571, 4.7619 % under
* r0 = 0.45), 0.9 mA of I_D4 later in the search, then 1.3 mA and 0.6 mA from 2.8 us
* (ratio 0.461538, 2.5641 % over), and 0.3 mA of I_D4 once done has risen.
.subckt branches vdd vss vdd_sf vss_pf
isf vdd_sf vss pwl(0 1.5m 0.5u 1.5m 0.55u 1.4m 1.1u 1.4m 1.15u 1.3m)
ipf vdd vss_pf pwl(0 0.6m 1.1u 0.6m 1.15u 0.9m 2.75u 0.9m 2.8u 0.6m 3.22u 0.6m 3.25u 0.3m)
.ends branches
xdut vdd 0 vdd 0 branches
.probe i(xdut,3) i(xdut,4)

.save v(vdd) v(clk) v(test) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) xdut:vdd_sf#branch xdut:vss_pf#branch
.tran 1n 3.4u 0 10n

* $ROOT is replaced by the project root before the run
.include $ROOT/benches/include/trim_measure.inc
.end
