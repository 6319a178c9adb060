rhinocal-adc wake: weights preset by the bench wrapper, asleep, then EN

.param vdd=1.8 vccd=1.8 vref=1.2 vcm=0.9
.param t_en=3u t_off=1

.include ../spice/adc_core.spice
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctl_wake.vvp"] delay=10p
.include controller.inc
.include sources.inc

* the host starts the clock 10 ns after EN
vclk clk_src 0 pulse(0 {vccd} {t_en+10n} 1n 1n 30.25n 62.5n)
rclk clk_src CLK 50

* a steady input 150 LSB above mid-scale
vinp vinp_src 0 {vcm+0.174}
rinp vinp_src VINP 500
vinn vinn_src 0 {vcm-0.174}
rinn vinn_src VINN 500

.save v(EN) v(VALID) v(DOUT0) v(DOUT1) v(DOUT2) v(DOUT3) v(DOUT4) v(DOUT5) v(DOUT6) v(DOUT7) v(DOUT8) v(DOUT9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 11.5u 0 5n
wrdata wake_waves.txt v(en) v(valid) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
