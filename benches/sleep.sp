rhinocal-adc sleep: EN and the clock stop in the middle of a conversion, then the analog current

.param vdd=1.8 vccd=1.8 vref=1.2 vcm=0.9
* weights preset by the bench wrapper; EN falls in cycle 8 of the second conversion;
* EN rises 9 ns after a rising clock edge, not on the one at 500 ns
.param t_en=0.51u t_off=2.3u

.include ../spice/adc_core.spice
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctl_wake.vvp"] delay=10p
.include controller.inc
.include sources.inc

* 36 clock pulses end at 2.28 us, so the clock stops low with EN
vclk clk_src 0 pulse(0 {vccd} 0 1n 1n 30.25n 62.5n 36)
rclk clk_src CLK 50

vinp vinp_src 0 {vcm+0.1}
rinp vinp_src VINP 500
vinn vinn_src 0 {vcm-0.1}
rinn vinn_src VINN 500

.save v(PD) i(vvdda) i(vvref)

.control
set num_threads=1
tran 1n 12u 0 5n
meas tran i_vdda avg i(vvdda) from=10u to=12u
meas tran i_vref avg i(vvref) from=10u to=12u
let pd_current_ua = (abs(i_vdda) + abs(i_vref))*1e6
print pd_current_ua
.endc
.end
