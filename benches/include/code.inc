* Static code and test lines, idle clock, for the small-signal benches
.param code=16 testing=0
vtest test_source 0 {testing*vdd}
rtest test_source test 1k
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)}
vcode0 code0_source 0 {bit0*vdd}
rcode0 code0_source code0 1k
vcode1 code1_source 0 {bit1*vdd}
rcode1 code1_source code1 1k
vcode2 code2_source 0 {bit2*vdd}
rcode2 code2_source code2 1k
vcode3 code3_source 0 {bit3*vdd}
rcode3 code3_source code3 1k
vcode4 code4_source 0 {bit4*vdd}
rcode4 code4_source code4 1k
vclk clk_source 0 0
rclk clk_source clk 1k
vrst rst_source 0 {vdd}
rrst rst_source rst_n 1k
