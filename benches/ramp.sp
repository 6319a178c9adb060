rhinocal-adc ramp: calibration at enable, then 16 conversions of a slow ramp across codes 465, 496 and 527

.param vdd=1.8 vccd=1.8 vref=1.2 vcm=0.9
* lsb sets the ramp's span only; it is near the 2.31 mV LSB that the ramp fit gives at tt
.param lsb=2.29m
* EN rises 9 ns after a rising clock edge (the edge at 500 ns would race the synchroniser)
.param t_en=0.51u t_off=1 t_ramp0=33.5u t_ramp1=50.5u

.include ../spice/adc_core.spice
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctl.vvp"] delay=10p
.include controller.inc

.include sources.inc

vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 30.25n 62.5n)
rclk clk_src CLK 50

* ramp input, 80 LSB in 17 us around zero, held during calibration, so the
* 16 samples run from about code 458 to 529
vinp vinp_src 0 pwl(0 {vcm-20*lsb} {t_ramp0} {vcm-20*lsb} {t_ramp1} {vcm+20*lsb})
rinp vinp_src VINP 500
vinn vinn_src 0 pwl(0 {vcm+20*lsb} {t_ramp0} {vcm+20*lsb} {t_ramp1} {vcm-20*lsb})
rinn vinn_src VINN 500

.save v(vinp_src) v(vinn_src) v(SAMPLE_CTL) v(VALID) v(CAL_DONE) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4)
+ v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9) v(vdda_src) v(vref_src) i(vvdda) i(vvref) i(vbsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* steps may grow to 5 ns once the edges of a half cycle have settled
tran 0.2n 50.5u 0 5n
meas tran t_cal_done when v(cal_done)=0.9 rise=1
let t_conv_end = t_cal_done + 16u
let power = -v(vdda_src)*i(vvdda) - v(vref_src)*i(vvref) + v(vdda_src)*i(vbsense)
meas tran power_w avg power from=$&t_cal_done to=$&t_conv_end
let power_uw = power_w*1e6
print power_uw
wrdata ramp_waves.txt v(vinp_src) v(vinn_src) v(sample_ctl) v(valid) v(cal_done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
