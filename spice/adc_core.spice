* rhinocal-adc analog core, both sides
* the arrays and the comparator come from their extracted layouts, with the wiring
* inside them; the remaining wire loads are estimates for the nets between the drawn
* blocks, the drivers in a row along one edge and the other blocks, which are not
* drawn yet

.subckt adc_core VDDA VSSA VCCD VSSD VREF VCM IBIAS VINP VINN CLK CLK_CTL SAMPLE_CTL COMP_CLK_CTL CM_EN PD COMP_OUT
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 DP15 DP16 DP17 DP18 DP19
+ DP20 DP21 DP22 DP23 DP24 DP25 DP26 DP27 DP28 DP29 DP30 DP31 DP32 DP33 DP34 DP35 DP36 DP37
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19
+ DN20 DN21 DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 DN32 DN33 DN34 DN35 DN36 DN37

* clock, sample and strobe buffers on VCCD
xbclk CLK VSSD VSSD VCCD VCCD CLK_CTL sky130_fd_sc_hd__clkbuf_4
xbsample SAMPLE_CTL VSSD VSSD VCCD VCCD sample sky130_fd_sc_hd__buf_4
xbstrobe COMP_CLK_CTL VSSD VSSD VCCD VCCD strobe sky130_fd_sc_hd__clkbuf_4

* samplers
xswp VDDA VSSA sample VINP TOPP bootstrap_switch
xswn VDDA VSSA sample VINN TOPN bootstrap_switch

* calibration tie
xcm VDDA VSSA CM_EN TOPP TOPN VCM cm_switch

* comparator, its outputs read by standard-cell inputs
xcmp VDDA VSSA IBIAS PD strobe TOPP TOPN outp outn comparator
xbout outp VSSD VSSD VCCD VCCD COMP_OUT sky130_fd_sc_hd__buf_1
xboutn outn VSSD VSSD VCCD VCCD outn_load sky130_fd_sc_hd__buf_1

* arrays
xcdacp TOPP VSSA BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 BP11 BP12 BP13 BP14 BP15 BP16 BP17 BP18 BP19
+ BP20 BP21 BP22 BP23 BP24 BP25 BP26 BP27 BP28 BP29 BP30 BP31 BP32 BP33 BP34 BP35 BP36 BP37 cdac
xcdacn TOPN VSSA BN0 BN1 BN2 BN3 BN4 BN5 BN6 BN7 BN8 BN9 BN10 BN11 BN12 BN13 BN14 BN15 BN16 BN17 BN18 BN19
+ BN20 BN21 BN22 BN23 BN24 BN25 BN26 BN27 BN28 BN29 BN30 BN31 BN32 BN33 BN34 BN35 BN36 BN37 cdac

* decoupling
xdecap VDDA VSSA VREF VCCD VSSD decap

* element drivers, side p
xdp0 VDDA VSSA VREF DP0 BP0 dac_driver
xdp1 VDDA VSSA VREF DP1 BP1 dac_driver
xdp2 VDDA VSSA VREF DP2 BP2 dac_driver
xdp3 VDDA VSSA VREF DP3 BP3 dac_driver
xdp4 VDDA VSSA VREF DP4 BP4 dac_driver
xdp5 VDDA VSSA VREF DP5 BP5 dac_driver
xdp6 VDDA VSSA VREF DP6 BP6 dac_driver
xdp7 VDDA VSSA VREF DP7 BP7 dac_driver
xdp8 VDDA VSSA VREF DP8 BP8 dac_driver
xdp9 VDDA VSSA VREF DP9 BP9 dac_driver
xdp10 VDDA VSSA VREF DP10 BP10 dac_driver
xdp11 VDDA VSSA VREF DP11 BP11 dac_driver
xdp12 VDDA VSSA VREF DP12 BP12 dac_driver
xdp13 VDDA VSSA VREF DP13 BP13 dac_driver
xdp14 VDDA VSSA VREF DP14 BP14 dac_driver
xdp15 VDDA VSSA VREF DP15 BP15 dac_driver
xdp16 VDDA VSSA VREF DP16 BP16 dac_driver
xdp17 VDDA VSSA VREF DP17 BP17 dac_driver
xdp18 VDDA VSSA VREF DP18 BP18 dac_driver
xdp19 VDDA VSSA VREF DP19 BP19 dac_driver
xdp20 VDDA VSSA VREF DP20 BP20 dac_driver
xdp21 VDDA VSSA VREF DP21 BP21 dac_driver
xdp22 VDDA VSSA VREF DP22 BP22 dac_driver
xdp23 VDDA VSSA VREF DP23 BP23 dac_driver
xdp24 VDDA VSSA VREF DP24 BP24 dac_driver
xdp25 VDDA VSSA VREF DP25 BP25 dac_driver
xdp26 VDDA VSSA VREF DP26 BP26 dac_driver
xdp27 VDDA VSSA VREF DP27 BP27 dac_driver
xdp28 VDDA VSSA VREF DP28 BP28 dac_driver
xdp29 VDDA VSSA VREF DP29 BP29 dac_driver
xdp30 VDDA VSSA VREF DP30 BP30 dac_driver
xdp31 VDDA VSSA VREF DP31 BP31 dac_driver
xdp32 VDDA VSSA VREF DP32 BP32 dac_driver
xdp33 VDDA VSSA VREF DP33 BP33 dac_driver
xdp34 VDDA VSSA VREF DP34 BP34 dac_driver
xdp35 VDDA VSSA VREF DP35 BP35 dac_driver
xdp36 VDDA VSSA VREF DP36 BP36 dac_driver
xdp37 VDDA VSSA VREF DP37 BP37 dac_driver

* element drivers, side n
xdn0 VDDA VSSA VREF DN0 BN0 dac_driver
xdn1 VDDA VSSA VREF DN1 BN1 dac_driver
xdn2 VDDA VSSA VREF DN2 BN2 dac_driver
xdn3 VDDA VSSA VREF DN3 BN3 dac_driver
xdn4 VDDA VSSA VREF DN4 BN4 dac_driver
xdn5 VDDA VSSA VREF DN5 BN5 dac_driver
xdn6 VDDA VSSA VREF DN6 BN6 dac_driver
xdn7 VDDA VSSA VREF DN7 BN7 dac_driver
xdn8 VDDA VSSA VREF DN8 BN8 dac_driver
xdn9 VDDA VSSA VREF DN9 BN9 dac_driver
xdn10 VDDA VSSA VREF DN10 BN10 dac_driver
xdn11 VDDA VSSA VREF DN11 BN11 dac_driver
xdn12 VDDA VSSA VREF DN12 BN12 dac_driver
xdn13 VDDA VSSA VREF DN13 BN13 dac_driver
xdn14 VDDA VSSA VREF DN14 BN14 dac_driver
xdn15 VDDA VSSA VREF DN15 BN15 dac_driver
xdn16 VDDA VSSA VREF DN16 BN16 dac_driver
xdn17 VDDA VSSA VREF DN17 BN17 dac_driver
xdn18 VDDA VSSA VREF DN18 BN18 dac_driver
xdn19 VDDA VSSA VREF DN19 BN19 dac_driver
xdn20 VDDA VSSA VREF DN20 BN20 dac_driver
xdn21 VDDA VSSA VREF DN21 BN21 dac_driver
xdn22 VDDA VSSA VREF DN22 BN22 dac_driver
xdn23 VDDA VSSA VREF DN23 BN23 dac_driver
xdn24 VDDA VSSA VREF DN24 BN24 dac_driver
xdn25 VDDA VSSA VREF DN25 BN25 dac_driver
xdn26 VDDA VSSA VREF DN26 BN26 dac_driver
xdn27 VDDA VSSA VREF DN27 BN27 dac_driver
xdn28 VDDA VSSA VREF DN28 BN28 dac_driver
xdn29 VDDA VSSA VREF DN29 BN29 dac_driver
xdn30 VDDA VSSA VREF DN30 BN30 dac_driver
xdn31 VDDA VSSA VREF DN31 BN31 dac_driver
xdn32 VDDA VSSA VREF DN32 BN32 dac_driver
xdn33 VDDA VSSA VREF DN33 BN33 dac_driver
xdn34 VDDA VSSA VREF DN34 BN34 dac_driver
xdn35 VDDA VSSA VREF DN35 BN35 dac_driver
xdn36 VDDA VSSA VREF DN36 BN36 dac_driver
xdn37 VDDA VSSA VREF DN37 BN37 dac_driver

* reference rail along the 76 drivers, about 400 um of wide met2 and met3
cwvref VREF VSSA 80f

* clock and strobe nets across the core, about 300 um each
cwsample sample VSSD 25f
cwstrobe strobe VSSD 25f
cwclk CLK_CTL VSSD 25f

.ends adc_core
