* controller in Icarus through d_cosim, with bridges of explicit edges
* the deck defines the model ctl, which names the controller build to run

* one threshold, since a level between two reaches Icarus as x and clocks its flip-flops twice
* the input delay stays under Icarus's 1 ps tick: a longer one lets ngspice retry a step
* behind the time that Icarus has already reached, which the shim reports as time reversal
.model to_digital adc_bridge (in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge (out_low=0 out_high={vccd} t_rise=200p t_fall=200p)

* ngspice cuts trtol to 1 when XSPICE devices are present, which tripled the run time.
* At 7 the latch regenerated in a few large steps and some decisions went against
* inputs of up to 2.8 mV (doc/notes/adc_core-wake-code-spread.rst). At 3 the wake
* bench held one code at tt for 1.2 to 1.35 times the run time, and KLU wins most of that back
.options xtrtol=3 klu

* xmu below a half damps the trapezoidal rule's own ringing a little. At 0.4 the wake deck at
* tt took 13% fewer iterations and gave the same eight codes and wake time as at 0.5
* (doc/notes/adc_core-ramp-run-time.rst)
.options xmu=0.4

* bypass reuses a device's last evaluation while its terminals stand still, which
* spares most of the 76 reference drivers in every step and saves about a fifth
.options bypass=1

abin [CLK_CTL RST_N EN CAL COMP_OUT] [clk_d rst_n_d en_d cal_d comp_d] to_digital

* d_cosim takes the first node of a list as the top bit, so both lists run downwards
acosim [comp_d cal_d en_d rst_n_d clk_d]
+ [cal_err_d cal_done_d valid_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ pd_d cm_en_d comp_clk_d sample_d
+ dn37_d dn36_d dn35_d dn34_d dn33_d dn32_d dn31_d dn30_d dn29_d dn28_d dn27_d dn26_d dn25_d dn24_d dn23_d dn22_d dn21_d dn20_d dn19_d
+ dn18_d dn17_d dn16_d dn15_d dn14_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ dp37_d dp36_d dp35_d dp34_d dp33_d dp32_d dp31_d dp30_d dp29_d dp28_d dp27_d dp26_d dp25_d dp24_d dp23_d dp22_d dp21_d dp20_d dp19_d
+ dp18_d dp17_d dp16_d dp15_d dp14_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d] ctl

about [dp0_d dp1_d dp2_d dp3_d dp4_d dp5_d dp6_d dp7_d dp8_d dp9_d dp10_d dp11_d dp12_d dp13_d dp14_d dp15_d dp16_d dp17_d dp18_d dp19_d
+ dp20_d dp21_d dp22_d dp23_d dp24_d dp25_d dp26_d dp27_d dp28_d dp29_d dp30_d dp31_d dp32_d dp33_d dp34_d dp35_d dp36_d dp37_d
+ dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d dn8_d dn9_d dn10_d dn11_d dn12_d dn13_d dn14_d dn15_d dn16_d dn17_d dn18_d dn19_d
+ dn20_d dn21_d dn22_d dn23_d dn24_d dn25_d dn26_d dn27_d dn28_d dn29_d dn30_d dn31_d dn32_d dn33_d dn34_d dn35_d dn36_d dn37_d
+ sample_d comp_clk_d cm_en_d pd_d
+ dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d
+ valid_d cal_done_d cal_err_d]
+ [DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DP16 DP17 DP18 DP19
+ DP20 DP21 DP22 DP23 DP24 DP25 DP26 DP27 DP28 DP29 DP30 DP31 DP32 DP33 DP34 DP35 DP36 DP37
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19
+ DN20 DN21 DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37
+ SAMPLE_CTL COMP_CLK_CTL CM_EN PD
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ VALID CAL_DONE CAL_ERR] to_analog

* the converter
xcore VDDA 0 VCCD 0 VREF VCM IBIAS VINP VINN CLK CLK_CTL SAMPLE_CTL COMP_CLK_CTL CM_EN PD COMP_OUT
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DP16 DP17 DP18 DP19
+ DP20 DP21 DP22 DP23 DP24 DP25 DP26 DP27 DP28 DP29 DP30 DP31 DP32 DP33 DP34 DP35 DP36 DP37
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19
+ DN20 DN21 DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37 adc_core
