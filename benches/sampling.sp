rhinocal-adc sampling: both samplers, arrays, tie and comparator at the converter's timing, -1 dBFS near Nyquist

.param vdd=1.8 vccd=1.8 vref=1.2 vcm=0.9
.param t_en=10n t_off=1
* conversion 0 starts at 125 ns and samples the input at VCM; conversions 1 to 17 sample the sine
.param t_first=125n t_hold={t_first+344.85n}
* 8 cycles in 17 conversions (470.6 kHz), 0.5348 V a side (-1 dBFS of 2.4 Vpp)
.param fin={8/17*1meg} amp=0.5348

.include sources.inc

* controller outputs with the bridges' 200 ps edges, 1 ns after the clock edges that launch them,
* into the buffers of adc_core; only the first strobe of each conversion is given, because the
* later ones come after the figures are taken
vsample sample_ctl 0 pulse(0 {vccd} {t_first+1n} 200p 200p 343.55n 1u)
vstrobe strobe_ctl 0 pulse(0 {vccd} {t_first+376n} 200p 200p 31.05n 1u)
xbsample sample_ctl 0 0 VCCD VCCD sample sky130_fd_sc_hd__buf_4
xbstrobe strobe_ctl 0 0 VCCD VCCD strobe sky130_fd_sc_hd__clkbuf_4
cwsample sample 0 25f
cwstrobe strobe 0 25f

* one calibration tie in cycle 7 of conversion 0, with the plates just sampled at VCM
vtie tie_ctl 0 pwl(0 0 {t_first+438.4n} 0 {t_first+438.6n} {vccd} {t_first+500.9n} {vccd} {t_first+501.1n} 0)
xbtie tie_ctl 0 0 VCCD VCCD CM_EN sky130_fd_sc_hd__buf_2

vinp vinp_src 0 sin({vcm} {amp} {fin} {t_hold})
rinp vinp_src VINP 500
vinn vinn_src 0 sin({vcm} {-amp} {fin} {t_hold})
rinn vinn_src VINN 500

* samplers, tie and comparator joined as in adc_core, comparator outputs into kit buffers
xswp VDDA 0 sample VINP TOPP bootstrap_switch
xswn VDDA 0 sample VINN TOPN bootstrap_switch
xcm VDDA 0 CM_EN TOPP TOPN VCM cm_switch
xcmp VDDA 0 IBIAS 0 strobe TOPP TOPN outp outn comparator
xbout outp 0 0 VCCD VCCD comp_out sky130_fd_sc_hd__buf_1
xboutn outn 0 0 VCCD VCCD outn_load sky130_fd_sc_hd__buf_1
xdecap VDDA 0 VREF VCCD 0 decap

* bottom plates held at the mid-scale trial (MID_DP and MID_DN of sar_controller), tied to VREF
* and ground in place of the 76 static dac_driver cells, which tripled the run time
xcdacp TOPP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF 0 0 cdac
xcdacn TOPN 0 VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* every node of the samplers, the tie and the comparator, for their device voltages
.save v(VDDA) v(VINP) v(VINN) v(VCM) v(CM_EN) v(sample) v(strobe) v(TOPP) v(TOPN) v(vinp_src) v(vinn_src)
.save v(xswp.sample_b) v(xswp.sample_d) v(xswp.sample_c) v(xswp.boot) v(xswp.cap_top) v(xswp.cap_bot)
+ v(xswp.pgate) v(xswp.casc)
+ v(xswn.sample_b) v(xswn.sample_d) v(xswn.sample_c) v(xswn.boot) v(xswn.cap_top) v(xswn.cap_bot)
+ v(xswn.pgate) v(xswn.casc)
+ v(xcm.en_b) v(xcm.en_d) v(xcm.en_c) v(xcm.boot) v(xcm.cap_top) v(xcm.cap_bot) v(xcm.pgate) v(xcm.casc)
+ v(IBIAS) v(outp) v(outn) v(xcmp.tail) v(xcmp.amp_p) v(xcmp.amp_n) v(xcmp.latch_tail) v(xcmp.latch_p)
+ v(xcmp.latch_n) v(xcmp.clk_n) v(xcmp.tail_switch) v(xcmp.stop_p) v(xcmp.stop_n) v(xcmp.set) v(xcmp.reset)
+ v(xcmp.set_buf_n) v(xcmp.reset_buf_n)
+ v(xcmp.nand_p) v(xcmp.nand_n)

.control
set num_threads=1
set filetype=binary
* at the deck's reltol of 1e-3 the held samples moved by up to 0.13 mV and the third
* harmonic read several dB low
option reltol=1e-4
tran 1n 17.6u 0 2n
write sampling.raw
rusage cputime
.endc
.end
