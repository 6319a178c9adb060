rhinocal-adc settle: top-plate residue at the strobe after the 8-element move, both directions

.param vdd=1.8 vccd=1.8 vref=1.2 vcm=0.9
.param period=62.5n half=31.25n edge=200p
* Each conversion stops after the strobe of cycle 9, two cycles after the move, and
* the next one starts. The element lines move 5 ns after the falling edge, the time
* that the controller and its output stage may take.
.param t0=62.5n t1={t0+10*period} t_logic=5n
* 248 LSB of input, so each move brings the top plates back near balance
.param input_step=0.57
.param t_en=1n t_off=1

.include ../spice/adc_core.spice
.include sources.inc

vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 30.25n {period})
rclk clk_src CLK 50

* controller outputs, with the edges of the logic's output bridges
vsample SAMPLE_CTL 0 pwl(0 0 {t0} 0 {t0+edge} {vccd} {t0+5*period+half} {vccd} {t0+5*period+half+edge} 0
+ {t1} 0 {t1+edge} {vccd} {t1+5*period+half} {vccd} {t1+5*period+half+edge} 0)

* strobes in cycles 6 to 9 of each conversion
vstrobe COMP_CLK_CTL 0 pwl(0 0
+ {6*period} 0 {6*period+edge} {vccd} {6*period+half} {vccd} {6*period+half+edge} 0
+ {7*period} 0 {7*period+edge} {vccd} {7*period+half} {vccd} {7*period+half+edge} 0
+ {8*period} 0 {8*period+edge} {vccd} {8*period+half} {vccd} {8*period+half+edge} 0
+ {9*period} 0 {9*period+edge} {vccd} {9*period+half} {vccd} {9*period+half+edge} 0
+ {10*period} 0) r=0 td={t0}

vcmen CM_EN 0 0
vpd PD 0 0
vhigh logic_high 0 {vccd}

* mid-scale trial, then T17 to T24 move in the first conversion and T9 to T16 in the second
vdpup dp_up 0 pwl(0 {vccd} {t0+6*period+half+t_logic} {vccd} {t0+6*period+half+t_logic+edge} 0
+ {t0+9*period+half+t_logic} 0 {t0+9*period+half+t_logic+edge} {vccd})
vdnup dn_up 0 pwl(0 0 {t0+6*period+half+t_logic} 0 {t0+6*period+half+t_logic+edge} {vccd}
+ {t0+9*period+half+t_logic} {vccd} {t0+9*period+half+t_logic+edge} 0)
vdpdown dp_down 0 pwl(0 0 {t1+6*period+half+t_logic} 0 {t1+6*period+half+t_logic+edge} {vccd})
vdndown dn_down 0 pwl(0 {vccd} {t1+6*period+half+t_logic} {vccd} {t1+6*period+half+t_logic+edge} 0)

* input above mid-scale for the first conversion and below for the second, changed
* while the top plates are held, after the last strobe of the first conversion
vinp vinp_src 0 pwl(0 {vcm+input_step/2} {t0+9*period+half} {vcm+input_step/2} {t1-5n} {vcm-input_step/2})
rinp vinp_src VINP 500
vinn vinn_src 0 pwl(0 {vcm-input_step/2} {t0+9*period+half} {vcm-input_step/2} {t1-5n} {vcm+input_step/2})
rinn vinn_src VINN 500

* the converter, every other line at the mid-scale trial
xcore VDDA 0 VCCD 0 VREF VCM IBIAS VINP VINN CLK CLK_CTL SAMPLE_CTL COMP_CLK_CTL CM_EN PD COMP_OUT
+ 0 0 0 0 0 0 0 0 dp_down dp_down dp_down dp_down dp_down dp_down dp_down dp_down
+ dp_up dp_up dp_up dp_up dp_up dp_up dp_up dp_up logic_high logic_high logic_high logic_high logic_high logic_high logic_high
+ logic_high logic_high logic_high logic_high logic_high 0 0
+ logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high
+ dn_down dn_down dn_down dn_down dn_down dn_down dn_down dn_down
+ dn_up dn_up dn_up dn_up dn_up dn_up dn_up dn_up 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 adc_core

.save v(xcore.topp) v(xcore.topn) v(xcore.strobe) v(SAMPLE_CTL) v(dp_up) v(dn_up) v(dp_down) v(dn_down)

* KLU took a fifth off the run time at ss with the extracted array, with the same residue
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1.26u
wrdata settle_waves.txt v(xcore.topp) v(xcore.topn) v(xcore.strobe) v(sample_ctl) v(dp_up) v(dn_up) v(dp_down) v(dn_down)
.endc
.end
