v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREF units, met3 bottom plate on VREF and capm top plate on VSSA} -120 -180 0 0 0.3 0.3 {}
T {VDDA units in cap2m, stacked over the VREF units and sharing the VSSA met4 plate} 260 -180 0 0 0.3 0.3 {}
T {28 units of 1.82 pF on each supply, the largest the kit allows (30 x 30 um)} -120 -140 0 0 0.3 0.3 {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 20 0 0 {name=p3 lab=VREF}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VCCD}
C {iopin.sym} -300 100 0 0 {name=p5 lab=VSSD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CREF[27:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 0 0 0 {name=CVDD[27:0] model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {VCCD units: without them the bench's 2 nH on VCCD rings at several GHz with every buffer edge} 800 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CVCCD[11:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=VCCD}
T {14 more units on VDDA and 24 more on VCCD sit behind poly resistors, so the 2 nH leads and the decap no longer ring with a Q of 6 to 9; 11.5 and 7 ohm give the lowest peak impedance} 260 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_po.sym} 520 0 0 0 {name=RDVDD W=10 L=2.39 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=vdda_damp}
C {sky130_fd_pr/cap_mim_m3_2.sym} 640 0 0 0 {name=CVDDD[13:0] model=cap_mim_m3_2 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=vdda_damp}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_generic_po.sym} 920 0 0 0 {name=RDVCCD W=10 L=1.45 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=VCCD}
C {lab_pin.sym} 920 30 0 0 {name=l12 sig_type=std_logic lab=vccd_damp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CVCCDD[23:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1040 30 0 0 {name=l14 sig_type=std_logic lab=vccd_damp}
