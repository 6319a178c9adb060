power-down supply current of the switch, driver, common-mode and decoupling cells
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.subckt dac_driver VDDA VSSA VREF IN OUT
.include ../../build/xschem/dac_driver.spice
.ends
.subckt bootstrap_switch VDDA VSSA SAMPLE VIN VOUT
.include ../../build/xschem/bootstrap_switch.spice
.ends
.subckt cm_switch VDDA VSSA CM_EN TOPP TOPN VCM
.include ../../build/xschem/cm_switch.spice
.ends
.subckt decap VDDA VSSA VREF VCCD VSSD
.include ../../build/xschem/decap.spice
.ends
.temp 85
.param vdd=1.98 vref=1.2

* each cell on its own supply and reference sources
vccd vccd 0 {vdd}
vdda_hi vdda_hi 0 {vdd}
vref_hi vref_hi 0 {vref}
vdda_lo vdda_lo 0 {vdd}
vref_lo vref_lo 0 {vref}
vdda_sw vdda_sw 0 {vdd}
vdda_cm vdda_cm 0 {vdd}
vdda_dc vdda_dc 0 {vdd}
vref_dc vref_dc 0 {vref}

* 76 drivers with IN high and 76 with IN low, each loaded with a 31-unit element
xh0 vdda_hi 0 vref_hi vccd oh0 dac_driver
xch0 oh0 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh1 vdda_hi 0 vref_hi vccd oh1 dac_driver
xch1 oh1 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh2 vdda_hi 0 vref_hi vccd oh2 dac_driver
xch2 oh2 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh3 vdda_hi 0 vref_hi vccd oh3 dac_driver
xch3 oh3 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh4 vdda_hi 0 vref_hi vccd oh4 dac_driver
xch4 oh4 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh5 vdda_hi 0 vref_hi vccd oh5 dac_driver
xch5 oh5 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh6 vdda_hi 0 vref_hi vccd oh6 dac_driver
xch6 oh6 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh7 vdda_hi 0 vref_hi vccd oh7 dac_driver
xch7 oh7 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh8 vdda_hi 0 vref_hi vccd oh8 dac_driver
xch8 oh8 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh9 vdda_hi 0 vref_hi vccd oh9 dac_driver
xch9 oh9 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh10 vdda_hi 0 vref_hi vccd oh10 dac_driver
xch10 oh10 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh11 vdda_hi 0 vref_hi vccd oh11 dac_driver
xch11 oh11 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh12 vdda_hi 0 vref_hi vccd oh12 dac_driver
xch12 oh12 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh13 vdda_hi 0 vref_hi vccd oh13 dac_driver
xch13 oh13 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh14 vdda_hi 0 vref_hi vccd oh14 dac_driver
xch14 oh14 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh15 vdda_hi 0 vref_hi vccd oh15 dac_driver
xch15 oh15 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh16 vdda_hi 0 vref_hi vccd oh16 dac_driver
xch16 oh16 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh17 vdda_hi 0 vref_hi vccd oh17 dac_driver
xch17 oh17 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh18 vdda_hi 0 vref_hi vccd oh18 dac_driver
xch18 oh18 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh19 vdda_hi 0 vref_hi vccd oh19 dac_driver
xch19 oh19 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh20 vdda_hi 0 vref_hi vccd oh20 dac_driver
xch20 oh20 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh21 vdda_hi 0 vref_hi vccd oh21 dac_driver
xch21 oh21 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh22 vdda_hi 0 vref_hi vccd oh22 dac_driver
xch22 oh22 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh23 vdda_hi 0 vref_hi vccd oh23 dac_driver
xch23 oh23 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh24 vdda_hi 0 vref_hi vccd oh24 dac_driver
xch24 oh24 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh25 vdda_hi 0 vref_hi vccd oh25 dac_driver
xch25 oh25 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh26 vdda_hi 0 vref_hi vccd oh26 dac_driver
xch26 oh26 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh27 vdda_hi 0 vref_hi vccd oh27 dac_driver
xch27 oh27 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh28 vdda_hi 0 vref_hi vccd oh28 dac_driver
xch28 oh28 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh29 vdda_hi 0 vref_hi vccd oh29 dac_driver
xch29 oh29 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh30 vdda_hi 0 vref_hi vccd oh30 dac_driver
xch30 oh30 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh31 vdda_hi 0 vref_hi vccd oh31 dac_driver
xch31 oh31 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh32 vdda_hi 0 vref_hi vccd oh32 dac_driver
xch32 oh32 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh33 vdda_hi 0 vref_hi vccd oh33 dac_driver
xch33 oh33 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh34 vdda_hi 0 vref_hi vccd oh34 dac_driver
xch34 oh34 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh35 vdda_hi 0 vref_hi vccd oh35 dac_driver
xch35 oh35 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh36 vdda_hi 0 vref_hi vccd oh36 dac_driver
xch36 oh36 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh37 vdda_hi 0 vref_hi vccd oh37 dac_driver
xch37 oh37 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh38 vdda_hi 0 vref_hi vccd oh38 dac_driver
xch38 oh38 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh39 vdda_hi 0 vref_hi vccd oh39 dac_driver
xch39 oh39 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh40 vdda_hi 0 vref_hi vccd oh40 dac_driver
xch40 oh40 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh41 vdda_hi 0 vref_hi vccd oh41 dac_driver
xch41 oh41 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh42 vdda_hi 0 vref_hi vccd oh42 dac_driver
xch42 oh42 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh43 vdda_hi 0 vref_hi vccd oh43 dac_driver
xch43 oh43 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh44 vdda_hi 0 vref_hi vccd oh44 dac_driver
xch44 oh44 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh45 vdda_hi 0 vref_hi vccd oh45 dac_driver
xch45 oh45 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh46 vdda_hi 0 vref_hi vccd oh46 dac_driver
xch46 oh46 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh47 vdda_hi 0 vref_hi vccd oh47 dac_driver
xch47 oh47 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh48 vdda_hi 0 vref_hi vccd oh48 dac_driver
xch48 oh48 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh49 vdda_hi 0 vref_hi vccd oh49 dac_driver
xch49 oh49 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh50 vdda_hi 0 vref_hi vccd oh50 dac_driver
xch50 oh50 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh51 vdda_hi 0 vref_hi vccd oh51 dac_driver
xch51 oh51 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh52 vdda_hi 0 vref_hi vccd oh52 dac_driver
xch52 oh52 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh53 vdda_hi 0 vref_hi vccd oh53 dac_driver
xch53 oh53 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh54 vdda_hi 0 vref_hi vccd oh54 dac_driver
xch54 oh54 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh55 vdda_hi 0 vref_hi vccd oh55 dac_driver
xch55 oh55 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh56 vdda_hi 0 vref_hi vccd oh56 dac_driver
xch56 oh56 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh57 vdda_hi 0 vref_hi vccd oh57 dac_driver
xch57 oh57 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh58 vdda_hi 0 vref_hi vccd oh58 dac_driver
xch58 oh58 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh59 vdda_hi 0 vref_hi vccd oh59 dac_driver
xch59 oh59 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh60 vdda_hi 0 vref_hi vccd oh60 dac_driver
xch60 oh60 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh61 vdda_hi 0 vref_hi vccd oh61 dac_driver
xch61 oh61 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh62 vdda_hi 0 vref_hi vccd oh62 dac_driver
xch62 oh62 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh63 vdda_hi 0 vref_hi vccd oh63 dac_driver
xch63 oh63 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh64 vdda_hi 0 vref_hi vccd oh64 dac_driver
xch64 oh64 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh65 vdda_hi 0 vref_hi vccd oh65 dac_driver
xch65 oh65 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh66 vdda_hi 0 vref_hi vccd oh66 dac_driver
xch66 oh66 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh67 vdda_hi 0 vref_hi vccd oh67 dac_driver
xch67 oh67 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh68 vdda_hi 0 vref_hi vccd oh68 dac_driver
xch68 oh68 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh69 vdda_hi 0 vref_hi vccd oh69 dac_driver
xch69 oh69 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh70 vdda_hi 0 vref_hi vccd oh70 dac_driver
xch70 oh70 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh71 vdda_hi 0 vref_hi vccd oh71 dac_driver
xch71 oh71 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh72 vdda_hi 0 vref_hi vccd oh72 dac_driver
xch72 oh72 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh73 vdda_hi 0 vref_hi vccd oh73 dac_driver
xch73 oh73 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh74 vdda_hi 0 vref_hi vccd oh74 dac_driver
xch74 oh74 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xh75 vdda_hi 0 vref_hi vccd oh75 dac_driver
xch75 oh75 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl0 vdda_lo 0 vref_lo 0 ol0 dac_driver
xcl0 ol0 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl1 vdda_lo 0 vref_lo 0 ol1 dac_driver
xcl1 ol1 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl2 vdda_lo 0 vref_lo 0 ol2 dac_driver
xcl2 ol2 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl3 vdda_lo 0 vref_lo 0 ol3 dac_driver
xcl3 ol3 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl4 vdda_lo 0 vref_lo 0 ol4 dac_driver
xcl4 ol4 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl5 vdda_lo 0 vref_lo 0 ol5 dac_driver
xcl5 ol5 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl6 vdda_lo 0 vref_lo 0 ol6 dac_driver
xcl6 ol6 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl7 vdda_lo 0 vref_lo 0 ol7 dac_driver
xcl7 ol7 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl8 vdda_lo 0 vref_lo 0 ol8 dac_driver
xcl8 ol8 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl9 vdda_lo 0 vref_lo 0 ol9 dac_driver
xcl9 ol9 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl10 vdda_lo 0 vref_lo 0 ol10 dac_driver
xcl10 ol10 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl11 vdda_lo 0 vref_lo 0 ol11 dac_driver
xcl11 ol11 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl12 vdda_lo 0 vref_lo 0 ol12 dac_driver
xcl12 ol12 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl13 vdda_lo 0 vref_lo 0 ol13 dac_driver
xcl13 ol13 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl14 vdda_lo 0 vref_lo 0 ol14 dac_driver
xcl14 ol14 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl15 vdda_lo 0 vref_lo 0 ol15 dac_driver
xcl15 ol15 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl16 vdda_lo 0 vref_lo 0 ol16 dac_driver
xcl16 ol16 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl17 vdda_lo 0 vref_lo 0 ol17 dac_driver
xcl17 ol17 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl18 vdda_lo 0 vref_lo 0 ol18 dac_driver
xcl18 ol18 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl19 vdda_lo 0 vref_lo 0 ol19 dac_driver
xcl19 ol19 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl20 vdda_lo 0 vref_lo 0 ol20 dac_driver
xcl20 ol20 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl21 vdda_lo 0 vref_lo 0 ol21 dac_driver
xcl21 ol21 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl22 vdda_lo 0 vref_lo 0 ol22 dac_driver
xcl22 ol22 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl23 vdda_lo 0 vref_lo 0 ol23 dac_driver
xcl23 ol23 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl24 vdda_lo 0 vref_lo 0 ol24 dac_driver
xcl24 ol24 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl25 vdda_lo 0 vref_lo 0 ol25 dac_driver
xcl25 ol25 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl26 vdda_lo 0 vref_lo 0 ol26 dac_driver
xcl26 ol26 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl27 vdda_lo 0 vref_lo 0 ol27 dac_driver
xcl27 ol27 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl28 vdda_lo 0 vref_lo 0 ol28 dac_driver
xcl28 ol28 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl29 vdda_lo 0 vref_lo 0 ol29 dac_driver
xcl29 ol29 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl30 vdda_lo 0 vref_lo 0 ol30 dac_driver
xcl30 ol30 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl31 vdda_lo 0 vref_lo 0 ol31 dac_driver
xcl31 ol31 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl32 vdda_lo 0 vref_lo 0 ol32 dac_driver
xcl32 ol32 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl33 vdda_lo 0 vref_lo 0 ol33 dac_driver
xcl33 ol33 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl34 vdda_lo 0 vref_lo 0 ol34 dac_driver
xcl34 ol34 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl35 vdda_lo 0 vref_lo 0 ol35 dac_driver
xcl35 ol35 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl36 vdda_lo 0 vref_lo 0 ol36 dac_driver
xcl36 ol36 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl37 vdda_lo 0 vref_lo 0 ol37 dac_driver
xcl37 ol37 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl38 vdda_lo 0 vref_lo 0 ol38 dac_driver
xcl38 ol38 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl39 vdda_lo 0 vref_lo 0 ol39 dac_driver
xcl39 ol39 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl40 vdda_lo 0 vref_lo 0 ol40 dac_driver
xcl40 ol40 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl41 vdda_lo 0 vref_lo 0 ol41 dac_driver
xcl41 ol41 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl42 vdda_lo 0 vref_lo 0 ol42 dac_driver
xcl42 ol42 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl43 vdda_lo 0 vref_lo 0 ol43 dac_driver
xcl43 ol43 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl44 vdda_lo 0 vref_lo 0 ol44 dac_driver
xcl44 ol44 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl45 vdda_lo 0 vref_lo 0 ol45 dac_driver
xcl45 ol45 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl46 vdda_lo 0 vref_lo 0 ol46 dac_driver
xcl46 ol46 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl47 vdda_lo 0 vref_lo 0 ol47 dac_driver
xcl47 ol47 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl48 vdda_lo 0 vref_lo 0 ol48 dac_driver
xcl48 ol48 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl49 vdda_lo 0 vref_lo 0 ol49 dac_driver
xcl49 ol49 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl50 vdda_lo 0 vref_lo 0 ol50 dac_driver
xcl50 ol50 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl51 vdda_lo 0 vref_lo 0 ol51 dac_driver
xcl51 ol51 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl52 vdda_lo 0 vref_lo 0 ol52 dac_driver
xcl52 ol52 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl53 vdda_lo 0 vref_lo 0 ol53 dac_driver
xcl53 ol53 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl54 vdda_lo 0 vref_lo 0 ol54 dac_driver
xcl54 ol54 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl55 vdda_lo 0 vref_lo 0 ol55 dac_driver
xcl55 ol55 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl56 vdda_lo 0 vref_lo 0 ol56 dac_driver
xcl56 ol56 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl57 vdda_lo 0 vref_lo 0 ol57 dac_driver
xcl57 ol57 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl58 vdda_lo 0 vref_lo 0 ol58 dac_driver
xcl58 ol58 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl59 vdda_lo 0 vref_lo 0 ol59 dac_driver
xcl59 ol59 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl60 vdda_lo 0 vref_lo 0 ol60 dac_driver
xcl60 ol60 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl61 vdda_lo 0 vref_lo 0 ol61 dac_driver
xcl61 ol61 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl62 vdda_lo 0 vref_lo 0 ol62 dac_driver
xcl62 ol62 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl63 vdda_lo 0 vref_lo 0 ol63 dac_driver
xcl63 ol63 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl64 vdda_lo 0 vref_lo 0 ol64 dac_driver
xcl64 ol64 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl65 vdda_lo 0 vref_lo 0 ol65 dac_driver
xcl65 ol65 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl66 vdda_lo 0 vref_lo 0 ol66 dac_driver
xcl66 ol66 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl67 vdda_lo 0 vref_lo 0 ol67 dac_driver
xcl67 ol67 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl68 vdda_lo 0 vref_lo 0 ol68 dac_driver
xcl68 ol68 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl69 vdda_lo 0 vref_lo 0 ol69 dac_driver
xcl69 ol69 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl70 vdda_lo 0 vref_lo 0 ol70 dac_driver
xcl70 ol70 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl71 vdda_lo 0 vref_lo 0 ol71 dac_driver
xcl71 ol71 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl72 vdda_lo 0 vref_lo 0 ol72 dac_driver
xcl72 ol72 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl73 vdda_lo 0 vref_lo 0 ol73 dac_driver
xcl73 ol73 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl74 vdda_lo 0 vref_lo 0 ol74 dac_driver
xcl74 ol74 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1
xl75 vdda_lo 0 vref_lo 0 ol75 dac_driver
xcl75 ol75 0 sky130_fd_pr__cap_mim_m3_1 W=12.66 L=12.66 MF=1 m=1

* both sampling switches off, inputs at the ends of the range, 10.6 pF held plates
vinp sinp 0 1.5
vinn sinn 0 0.3
rinp sinp inp 500
rinn sinn inn 500
xswp vdda_sw 0 0 inp topp bootstrap_switch
xswn vdda_sw 0 0 inn topn bootstrap_switch
xcp topp 0 sky130_fd_pr__cap_mim_m3_1 W=72.65 L=72.65 MF=1 m=1
xcn topn 0 sky130_fd_pr__cap_mim_m3_1 W=72.65 L=72.65 MF=1 m=1

* common-mode switch open across the same plates
vcm cm_src 0 0.9
rcm cm_src vcm 1k
xcm vdda_cm 0 0 topp topn vcm cm_switch

xdecap vdda_dc 0 vref_dc 0 0 decap

.control
set num_threads=1
tran 10n 5u 0 20n
meas tran i_hi_dda avg i(vdda_hi) from=4u to=5u
meas tran i_hi_ref avg i(vref_hi) from=4u to=5u
meas tran i_lo_dda avg i(vdda_lo) from=4u to=5u
meas tran i_lo_ref avg i(vref_lo) from=4u to=5u
meas tran i_sw avg i(vdda_sw) from=4u to=5u
meas tran i_cm avg i(vdda_cm) from=4u to=5u
meas tran i_dc_dda avg i(vdda_dc) from=4u to=5u
meas tran i_dc_ref avg i(vref_dc) from=4u to=5u
let drivers_high_na = -(i_hi_dda + i_hi_ref)*1e9
let drivers_low_na = -(i_lo_dda + i_lo_ref)*1e9
let per_driver_high_na = drivers_high_na/76
let per_driver_low_na = drivers_low_na/76
let switches_na = -i_sw*1e9
let cm_switch_na = -i_cm*1e9
let decap_na = -(i_dc_dda + i_dc_ref)*1e9
echo "drivers_76_in_high_na $&drivers_high_na per_driver $&per_driver_high_na"
echo "drivers_76_in_low_na $&drivers_low_na per_driver $&per_driver_low_na"
echo "bootstrap_switches_2_na $&switches_na"
echo "cm_switch_na $&cm_switch_na"
echo "decap_na $&decap_na"
let worst = max(drivers_high_na, drivers_low_na) + switches_na + cm_switch_na + decap_na
echo "total_worst_na $&worst"
.endc
.end
