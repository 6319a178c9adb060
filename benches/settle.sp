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

* every other node of adc_core's MOS devices, for their device voltages
.save v(VDDA) v(VCCD) v(VREF) v(VCM) v(IBIAS) v(VINP) v(VINN) v(CLK) v(CLK_CTL) v(COMP_CLK_CTL) v(CM_EN) v(PD)
+ v(COMP_OUT) v(logic_high) v(xcore.sample) v(xcore.outp) v(xcore.outn) v(xcore.outn_load)
+ v(xcore.xbclk.a_27_47#) v(xcore.xbsample.a_27_47#) v(xcore.xbstrobe.a_27_47#) v(xcore.xbout.a_27_47#)
+ v(xcore.xboutn.a_27_47#) v(xcore.xswp.sample_b) v(xcore.xswp.sample_d) v(xcore.xswp.sample_c)
+ v(xcore.xswp.boot) v(xcore.xswp.cap_top) v(xcore.xswp.cap_bot) v(xcore.xswp.pgate) v(xcore.xswp.casc)
+ v(xcore.xswn.sample_b) v(xcore.xswn.sample_d) v(xcore.xswn.sample_c) v(xcore.xswn.boot)
+ v(xcore.xswn.cap_top) v(xcore.xswn.cap_bot) v(xcore.xswn.pgate) v(xcore.xswn.casc) v(xcore.xcm.en_b)
+ v(xcore.xcm.en_d) v(xcore.xcm.en_c) v(xcore.xcm.boot) v(xcore.xcm.cap_top) v(xcore.xcm.cap_bot)
+ v(xcore.xcm.pgate) v(xcore.xcm.casc) v(xcore.xcmp.tail) v(xcore.xcmp.amp_p) v(xcore.xcmp.amp_n)
+ v(xcore.xcmp.latch_tail) v(xcore.xcmp.latch_p) v(xcore.xcmp.latch_n) v(xcore.xcmp.clk_n)
+ v(xcore.xcmp.tail_switch) v(xcore.xcmp.stop_p) v(xcore.xcmp.stop_n) v(xcore.xcmp.set) v(xcore.xcmp.reset) v(xcore.xcmp.set_buf_n)
+ v(xcore.xcmp.reset_buf_n) v(xcore.xcmp.nand_p) v(xcore.xcmp.nand_n)
.save v(xcore.bp0) v(xcore.bp1) v(xcore.bp2) v(xcore.bp3) v(xcore.bp4) v(xcore.bp5) v(xcore.bp6) v(xcore.bp7)
+ v(xcore.bp8) v(xcore.bp9) v(xcore.bp10) v(xcore.bp11) v(xcore.bp12) v(xcore.bp13) v(xcore.bp14)
+ v(xcore.bp15) v(xcore.bp16) v(xcore.bp17) v(xcore.bp18) v(xcore.bp19) v(xcore.bp20) v(xcore.bp21)
+ v(xcore.bp22) v(xcore.bp23) v(xcore.bp24) v(xcore.bp25) v(xcore.bp26) v(xcore.bp27) v(xcore.bp28)
+ v(xcore.bp29) v(xcore.bp30) v(xcore.bp31) v(xcore.bp32) v(xcore.bp33) v(xcore.bp34) v(xcore.bp35)
+ v(xcore.bp36) v(xcore.bp37) v(xcore.xdp0.in_b) v(xcore.xdp1.in_b) v(xcore.xdp2.in_b) v(xcore.xdp3.in_b)
+ v(xcore.xdp4.in_b) v(xcore.xdp5.in_b) v(xcore.xdp6.in_b) v(xcore.xdp7.in_b) v(xcore.xdp8.in_b)
+ v(xcore.xdp9.in_b) v(xcore.xdp10.in_b) v(xcore.xdp11.in_b) v(xcore.xdp12.in_b) v(xcore.xdp13.in_b)
+ v(xcore.xdp14.in_b) v(xcore.xdp15.in_b) v(xcore.xdp16.in_b) v(xcore.xdp17.in_b) v(xcore.xdp18.in_b)
+ v(xcore.xdp19.in_b) v(xcore.xdp20.in_b) v(xcore.xdp21.in_b) v(xcore.xdp22.in_b) v(xcore.xdp23.in_b)
+ v(xcore.xdp24.in_b) v(xcore.xdp25.in_b) v(xcore.xdp26.in_b) v(xcore.xdp27.in_b) v(xcore.xdp28.in_b)
+ v(xcore.xdp29.in_b) v(xcore.xdp30.in_b) v(xcore.xdp31.in_b) v(xcore.xdp32.in_b) v(xcore.xdp33.in_b)
+ v(xcore.xdp34.in_b) v(xcore.xdp35.in_b) v(xcore.xdp36.in_b) v(xcore.xdp37.in_b) v(xcore.bn0) v(xcore.bn1)
+ v(xcore.bn2) v(xcore.bn3) v(xcore.bn4) v(xcore.bn5) v(xcore.bn6) v(xcore.bn7) v(xcore.bn8) v(xcore.bn9)
+ v(xcore.bn10) v(xcore.bn11) v(xcore.bn12) v(xcore.bn13) v(xcore.bn14) v(xcore.bn15) v(xcore.bn16)
+ v(xcore.bn17) v(xcore.bn18) v(xcore.bn19) v(xcore.bn20) v(xcore.bn21) v(xcore.bn22) v(xcore.bn23)
+ v(xcore.bn24) v(xcore.bn25) v(xcore.bn26) v(xcore.bn27) v(xcore.bn28) v(xcore.bn29) v(xcore.bn30)
+ v(xcore.bn31) v(xcore.bn32) v(xcore.bn33) v(xcore.bn34) v(xcore.bn35) v(xcore.bn36) v(xcore.bn37)
+ v(xcore.xdn0.in_b) v(xcore.xdn1.in_b) v(xcore.xdn2.in_b) v(xcore.xdn3.in_b) v(xcore.xdn4.in_b)
+ v(xcore.xdn5.in_b) v(xcore.xdn6.in_b) v(xcore.xdn7.in_b) v(xcore.xdn8.in_b) v(xcore.xdn9.in_b)
+ v(xcore.xdn10.in_b) v(xcore.xdn11.in_b) v(xcore.xdn12.in_b) v(xcore.xdn13.in_b) v(xcore.xdn14.in_b)
+ v(xcore.xdn15.in_b) v(xcore.xdn16.in_b) v(xcore.xdn17.in_b) v(xcore.xdn18.in_b) v(xcore.xdn19.in_b)
+ v(xcore.xdn20.in_b) v(xcore.xdn21.in_b) v(xcore.xdn22.in_b) v(xcore.xdn23.in_b) v(xcore.xdn24.in_b)
+ v(xcore.xdn25.in_b) v(xcore.xdn26.in_b) v(xcore.xdn27.in_b) v(xcore.xdn28.in_b) v(xcore.xdn29.in_b)
+ v(xcore.xdn30.in_b) v(xcore.xdn31.in_b) v(xcore.xdn32.in_b) v(xcore.xdn33.in_b) v(xcore.xdn34.in_b)
+ v(xcore.xdn35.in_b) v(xcore.xdn36.in_b) v(xcore.xdn37.in_b)

* KLU took a fifth off the run time at ss with the extracted array, with the same residue.
* Gear integration, because the trapezoidal rule left point-to-point ringing of up to
* 0.2 V on the lightly loaded outputs of the comparator's kit buffers, which the device
* voltages would read as overshoot.
.options klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=binary
tran 1n 1.26u
wrdata settle_waves.txt v(xcore.topp) v(xcore.topn) v(xcore.strobe) v(sample_ctl) v(dp_up) v(dn_up) v(dp_down) v(dn_down)
write settle.raw
.endc
.end
