Trim SAR logic in d_cosim through Icarus Verilog

.param vdd=1.2
.param vmid={vdd/2}
.param period=100n
.param t_reset=350n
.param t_test=2u
.param cmp_level=0
.param load_code=21

* code bits for the scan-in load, MSB first
.param load4={floor(load_code/16)}
.param load3={floor(load_code/8)-2*floor(load_code/16)}
.param load2={floor(load_code/4)-2*floor(load_code/8)}
.param load1={floor(load_code/2)-2*floor(load_code/4)}
.param load0={load_code-2*floor(load_code/2)}

* Stimulus
vclk clk 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
vtest test 0 pwl(0 0 {t_test} 0 {t_test+1n} {vdd})
vcmp cmp 0 {cmp_level*vdd}

* Load before the search
* Each bit changes on a falling clock edge, so the rising edges from 450 ns to 850 ns
* shift the code in and the edge at 950 ns loads it.
vscan_in scan_in 0 pwl(0 0 {4*period} 0 {4*period+1n} {load4*vdd} {5*period} {load4*vdd}
+ {5*period+1n} {load3*vdd} {6*period} {load3*vdd} {6*period+1n} {load2*vdd} {7*period} {load2*vdd}
+ {7*period+1n} {load1*vdd} {8*period} {load1*vdd} {8*period+1n} {load0*vdd} {9*period} {load0*vdd}
+ {9*period+1n} 0)
vload load 0 pwl(0 0 {9*period} 0 {9*period+1n} {vdd} {10*period} {vdd} {10*period+1n} 0)

* trim_sar in d_cosim
* The adc bridge thresholds are equal so that no input is ever passed as X,
* because Verilog counts 0 to X and X to 1 as two rising clock edges.
* d_cosim puts the first node of a vector on the most significant port bit,
* so the lists follow din = {load, scan_in, cmp, test, rst_n, clk} and dout = {done, scan_out, code}.
* $ROOT is replaced by the project root before the run.
.model sar_in_bridge adc_bridge(in_low={vmid} in_high={vmid} rise_delay=10p fall_delay=10p)
.model sar_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vmid} t_rise=100p t_fall=100p)
.model sar_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=1n)
asar_in [load scan_in cmp test rst_n clk] [load_d scan_in_d cmp_d test_d rst_n_d clk_d] sar_in_bridge
asar [load_d scan_in_d cmp_d test_d rst_n_d clk_d] [done_d scan_out_d code4_d code3_d code2_d code1_d code0_d] sar_logic
asar_out [done_d scan_out_d code4_d code3_d code2_d code1_d code0_d]
+ [done scan_out code4 code3 code2 code1 code0] sar_out_bridge

.control
set num_threads=1
tran 1n 7u

meas tran t_clock_rise2 when v(clk)=0.6 rise=2
meas tran t_clock_rise3 when v(clk)=0.6 rise=3
meas tran t_test_rise when v(test)=0.6 rise=1
meas tran t_done_rise when v(done)=0.6 rise=1
meas tran v_code4 find v(code4) at=6.5u
meas tran v_code3 find v(code3) at=6.5u
meas tran v_code2 find v(code2) at=6.5u
meas tran v_code1 find v(code1) at=6.5u
meas tran v_code0 find v(code0) at=6.5u

* Loaded code, and its frame on scan_out one bit a cycle after the load edge
meas tran v_load4 find v(code4) at=1.0u
meas tran v_load3 find v(code3) at=1.0u
meas tran v_load2 find v(code2) at=1.0u
meas tran v_load1 find v(code1) at=1.0u
meas tran v_load0 find v(code0) at=1.0u
meas tran v_frame5 find v(scan_out) at=1.0u
meas tran v_frame4 find v(scan_out) at=1.1u
meas tran v_frame3 find v(scan_out) at=1.2u
meas tran v_frame2 find v(scan_out) at=1.3u
meas tran v_frame1 find v(scan_out) at=1.4u
meas tran v_frame0 find v(scan_out) at=1.5u
meas tran v_frame_end find v(scan_out) at=1.6u

* Flag is the last scan bit, in the cycle before done
let t_flag = t_done_rise - 50n
meas tran v_flag find v(scan_out) at=$&t_flag

let clock_period = t_clock_rise3 - t_clock_rise2
let final_code = 16*(v_code4 gt 0.6) + 8*(v_code3 gt 0.6) + 4*(v_code2 gt 0.6) + 2*(v_code1 gt 0.6) + (v_code0 gt 0.6)
let scan_flag = v_flag gt 0.6
let loaded_code = 16*(v_load4 gt 0.6) + 8*(v_load3 gt 0.6) + 4*(v_load2 gt 0.6) + 2*(v_load1 gt 0.6) + (v_load0 gt 0.6)
let loaded_frame = 32*(v_frame5 gt 0.6) + 16*(v_frame4 gt 0.6) + 8*(v_frame3 gt 0.6) + 4*(v_frame2 gt 0.6) + 2*(v_frame1 gt 0.6) + (v_frame0 gt 0.6)
let frame_end = v_frame_end gt 0.6
echo "clock_period = $&clock_period"
echo "final_code = $&final_code"
echo "scan_flag = $&scan_flag"
echo "loaded_code = $&loaded_code"
echo "loaded_frame = $&loaded_frame"
echo "frame_end = $&frame_end"
.endc

.end
