sampler for the model: both samplers, arrays, tie and comparator at the converter's timing, -1 dBFS near Nyquist
* A short form of the sampling bench, 9 conversions holding 4 cycles of the input
* (444.4 kHz). It starts with no calibration tie, because the boost capacitors are
* charged at the operating point, and it gives the comparator no strobe, because the
* held value is read 30 ns after SAMPLE falls, where the first strobe would come.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param t_first=125n
.param fin={4/9*1meg} amp=0.5348

* supplies, bias and inputs through their source impedances
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda_l 1
lvdda vdda_l VDDA 2n
vvccd vccd_src 0 {vccd}
rvccd vccd_src vccd_l 1
lvccd vccd_l VCCD 2n
vvref vref_src 0 {vref}
rvref vref_src vref_l 5
lvref vref_l VREF 2n
vvcm vcm_src 0 {vcm}
rvcm vcm_src VCM 1k
ibias 0 IBIAS 5u
rbias IBIAS 0 10meg
cbias IBIAS 0 1p

vinp vinp_src 0 sin({vcm} {amp} {fin} 0)
rinp vinp_src VINP 500
vinn vinn_src 0 sin({vcm} {-amp} {fin} 0)
rinn vinn_src VINN 500

* controller outputs with the bridges' 200 ps edges into the buffers of adc_core
vsample sample_ctl 0 pulse(0 {vccd} {t_first+1n} 200p 200p 343.55n 1u)
vstrobe strobe_ctl 0 0
vtie tie_ctl 0 0
xbsample sample_ctl 0 0 VCCD VCCD sample sky130_fd_sc_hd__buf_4
xbstrobe strobe_ctl 0 0 VCCD VCCD strobe sky130_fd_sc_hd__clkbuf_4
xbtie tie_ctl 0 0 VCCD VCCD CM_EN sky130_fd_sc_hd__buf_2
cwsample sample 0 25f
cwstrobe strobe 0 25f

xswp VDDA 0 sample VINP TOPP bootstrap_switch
xswn VDDA 0 sample VINN TOPN bootstrap_switch
xcm VDDA 0 CM_EN TOPP TOPN VCM cm_switch
xcmp VDDA 0 IBIAS 0 strobe TOPP TOPN outp outn comparator
xbout outp 0 0 VCCD VCCD comp_out sky130_fd_sc_hd__buf_1
xboutn outn 0 0 VCCD VCCD outn_load sky130_fd_sc_hd__buf_1
xdecap VDDA 0 VREF VCCD 0 decap

* bottom plates at the mid-scale trial (MID_DP and MID_DN of sar_controller)
xcdacp TOPP 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF 0 0 cdac
xcdacn TOPN 0 VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF VREF 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* the sr latch has no preferred state at DC
.nodeset v(outp)=0 v(outn)={vdd}

.save v(TOPP) v(TOPN) v(sample) v(vinp_src) v(vinn_src)

.control
set num_threads=1
set filetype=binary
* at the project's reltol of 1e-3 the third harmonic read up to 8 dB off, against 0.25 dB here
option reltol=1e-4
tran 1n 8.55u 0 2n
write sampling.raw
.endc

.end
