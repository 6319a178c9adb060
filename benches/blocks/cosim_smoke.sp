* d_cosim link of the SAR controller, woken with preset weights

.param vccd = 1.8

* 16 MHz clock, reset, enable and a comparator held high
vclk clk_src 0 pulse(0 {vccd} 10n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
cclk clk 0 100f
vrst rst_n 0 pwl(0 0 200n 0 201n {vccd})
ven en 0 pwl(0 0 401n 0 402n {vccd})
vcal cal 0 0
vcomp comp_out 0 {vccd}

* one threshold, because a level between two thresholds reaches the Verilog as x
* and an edge through x clocks its flip-flops twice
ain [clk rst_n en cal comp_out] [d_clk d_rst_n d_en d_cal d_comp_out] to_digital
.model to_digital adc_bridge in_low = {vccd / 2} in_high = {vccd / 2} rise_delay = 100p fall_delay = 100p

* d_cosim takes the first node of a list as the top bit, so both lists run down
* from in[4] and out[92]
* the path is relative to the project root, and ngspice lower-cases it
actl [d_comp_out d_cal d_en d_rst_n d_clk]
+ [
+ d_cal_err d_cal_done d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3
+ d_dout2 d_dout1 d_dout0 d_pd d_cm_en d_comp_clk d_sample d_dn37 d_dn36 d_dn35
+ d_dn34 d_dn33 d_dn32 d_dn31 d_dn30 d_dn29 d_dn28 d_dn27 d_dn26 d_dn25
+ d_dn24 d_dn23 d_dn22 d_dn21 d_dn20 d_dn19 d_dn18 d_dn17 d_dn16 d_dn15
+ d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5
+ d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_dp37 d_dp36 d_dp35 d_dp34 d_dp33
+ d_dp32 d_dp31 d_dp30 d_dp29 d_dp28 d_dp27 d_dp26 d_dp25 d_dp24 d_dp23
+ d_dp22 d_dp21 d_dp20 d_dp19 d_dp18 d_dp17 d_dp16 d_dp15 d_dp14 d_dp13
+ d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3
+ d_dp2 d_dp1 d_dp0
+ ] ctl
.model ctl d_cosim simulation = "ivlng" sim_args = ["build/rtl/adc_ctl_wake.vvp"] delay = 10p

aout [d_sample d_comp_clk d_cm_en d_pd d_valid d_cal_done d_dout0 d_dout1 d_dout2 d_dout3 d_dout4
+ d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_dp0 d_dp20 d_dp35 d_dn0 d_dn37]
+ [sample comp_clk cm_en pd valid cal_done dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 dp0 dp20 dp35 dn0 dn37] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vccd} t_rise = 200p t_fall = 200p

.control
set num_threads = 1
tran 0.1n 5u

* wake timing and the strobes of the first conversion
meas tran pd_fall when v(pd) = 0.9 fall = 1
meas tran sample_rise when v(sample) = 0.9 rise = 1
meas tran sample_fall when v(sample) = 0.9 fall = 1
meas tran strobe_first when v(comp_clk) = 0.9 rise = 1
meas tran strobe_tenth when v(comp_clk) = 0.9 rise = 10
meas tran strobe_eleventh when v(comp_clk) = 0.9 rise = 11
meas tran valid_first when v(valid) = 0.9 rise = 1
meas tran valid_second when v(valid) = 0.9 rise = 2
meas tran valid_fourth when v(valid) = 0.9 rise = 4
meas tran cm_en_max max v(cm_en)

* mid-scale trial while sampling (T1 in, T21 and B16 out, CE idle)
let trial_time = sample_rise + 100n
meas tran dp0_trial find v(dp0) at = $&trial_time
meas tran dp20_trial find v(dp20) at = $&trial_time
meas tran dp35_trial find v(dp35) at = $&trial_time
meas tran dn0_trial find v(dn0) at = $&trial_time
meas tran dn37_trial find v(dn37) at = $&trial_time

* the first code, every decision high
let read_time = valid_first + 10n
meas tran dout0 find v(dout0) at = $&read_time
meas tran dout1 find v(dout1) at = $&read_time
meas tran dout2 find v(dout2) at = $&read_time
meas tran dout3 find v(dout3) at = $&read_time
meas tran dout4 find v(dout4) at = $&read_time
meas tran dout5 find v(dout5) at = $&read_time
meas tran dout6 find v(dout6) at = $&read_time
meas tran dout7 find v(dout7) at = $&read_time
meas tran dout8 find v(dout8) at = $&read_time
meas tran dout9 find v(dout9) at = $&read_time
let code = 0
let code = code + 1 * (dout0 gt 0.9)
let code = code + 2 * (dout1 gt 0.9)
let code = code + 4 * (dout2 gt 0.9)
let code = code + 8 * (dout3 gt 0.9)
let code = code + 16 * (dout4 gt 0.9)
let code = code + 32 * (dout5 gt 0.9)
let code = code + 64 * (dout6 gt 0.9)
let code = code + 128 * (dout7 gt 0.9)
let code = code + 256 * (dout8 gt 0.9)
let code = code + 512 * (dout9 gt 0.9)
print code
.endc

.end
