v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -600 80 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VIN}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VOUT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 -70 0 1 {name=l2 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -320 -100 0 0 {name=l3 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} -280 -100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l5 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -280 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -320 0 0 0 {name=l7 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} -280 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -100 -100 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -80 -70 0 1 {name=l10 sig_type=std_logic lab=sample_d}
C {lab_pin.sym} -120 -100 0 0 {name=l11 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -80 -100 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l13 sig_type=std_logic lab=sample_d}
C {lab_pin.sym} -80 30 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -120 0 0 0 {name=l15 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} -80 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {SAMPLE drives only M1 and M2, so VCCD may sit below VDDA} -420 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MS W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l17 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 330 0 1 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 300 0 0 {name=l19 sig_type=std_logic lab=boot}
C {lab_pin.sym} 620 300 0 1 {name=l20 sig_type=std_logic lab=cap_bot}
T {main switch, 205 ohm at most, body on cap_bot in an isolated p-well} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CBOOST model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=cap_top}
C {lab_pin.sym} 0 330 0 0 {name=l22 sig_type=std_logic lab=cap_bot}
T {0.15 pF, boosts by 0.8 VDDA so the gate stays within 1.98 V of a lagging VOUT} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -70 0 1 {name=l24 sig_type=std_logic lab=cap_top}
C {lab_pin.sym} -20 -100 0 0 {name=l25 sig_type=std_logic lab=boot}
C {lab_pin.sym} 20 -100 0 1 {name=l26 sig_type=std_logic lab=cap_top}
T {recharges CBOOST in hold, well on cap_top} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 20 530 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 500 0 0 {name=l29 sig_type=std_logic lab=sample_c}
C {lab_pin.sym} 20 500 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l31 sig_type=std_logic lab=cap_top}
C {lab_pin.sym} 320 -70 0 1 {name=l32 sig_type=std_logic lab=boot}
C {lab_pin.sym} 280 -100 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -100 0 1 {name=l34 sig_type=std_logic lab=cap_top}
T {hvt, the only pmos off with VDDA across it in power-down} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 530 0 1 {name=l36 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 280 500 0 0 {name=l37 sig_type=std_logic lab=boot}
C {lab_pin.sym} 320 500 0 1 {name=l38 sig_type=std_logic lab=cap_bot}
T {puts VIN under CBOOST, isolated p-well on cap_bot} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 -70 0 1 {name=l40 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 580 -100 0 0 {name=l41 sig_type=std_logic lab=sample_d}
C {lab_pin.sym} 620 -100 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l43 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 30 0 1 {name=l44 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 580 0 0 0 {name=l45 sig_type=std_logic lab=boot}
C {lab_pin.sym} 620 0 0 1 {name=l46 sig_type=std_logic lab=cap_bot}
T {keeps M5 within VDDA, isolated p-well on cap_bot} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l47 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 30 0 1 {name=l48 sig_type=std_logic lab=cap_bot}
C {lab_pin.sym} 780 0 0 0 {name=l49 sig_type=std_logic lab=sample_d}
C {lab_pin.sym} 820 0 0 1 {name=l50 sig_type=std_logic lab=VSSA}
T {starts M5 before boot rises} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l51 sig_type=std_logic lab=boot}
C {lab_pin.sym} 920 330 0 1 {name=l52 sig_type=std_logic lab=casc}
C {lab_pin.sym} 880 300 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 300 0 1 {name=l54 sig_type=std_logic lab=casc}
T {cascode, 5 V device in its own p-well on casc: it takes the drop when casc falls ahead of boot} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M11 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l55 sig_type=std_logic lab=casc}
C {lab_pin.sym} 920 430 0 1 {name=l56 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 880 400 0 0 {name=l57 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 920 400 0 1 {name=l58 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 300 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 330 0 1 {name=l60 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1180 300 0 0 {name=l61 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1220 300 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {holds casc at VDDA in track, 1 um against the boot edge coupled through M10} 1260 340 0 0 0.2 0.2 {}
T {weak, so casc falls no faster than boot} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -100 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -70 0 1 {name=l64 sig_type=std_logic lab=sample_c}
C {lab_pin.sym} 1280 -100 0 0 {name=l65 sig_type=std_logic lab=sample_d}
C {lab_pin.sym} 1320 -100 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l67 sig_type=std_logic lab=sample_c}
C {lab_pin.sym} 1320 30 0 1 {name=l68 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 0 0 0 {name=l69 sig_type=std_logic lab=sample_d}
C {lab_pin.sym} 1320 0 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {sample_c grounds cap_bot only after boot has fallen} 1160 40 0 0 0.2 0.2 {}
