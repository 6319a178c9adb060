v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -500 80 0 0 {name=p3 lab=VREF}
C {ipin.sym} -500 120 0 0 {name=p4 lab=IN}
C {opin.sym} -500 160 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -60 0 0 {name=M1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 -90 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -180 -30 0 1 {name=l2 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -220 -60 0 0 {name=l3 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 -60 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {hvt 0.35 um, low off current with IN high} -140 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -180 90 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -220 60 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} -180 60 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {minimum} -140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 -30 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -60 0 0 {name=l11 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 220 -60 0 1 {name=l12 sig_type=std_logic lab=VREF}
T {well on VREF, only 1.2 V of drive: 8 um settles the 8-element move on the extracted array in 15 ns at ss and cold} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 90 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 60 0 0 {name=l15 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 220 60 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {1 um, the falling move settles first} 260 100 0 0 0.2 0.2 {}
T {OUT swings from VSSA to VREF while in_b swings to VDDA, which cuts M3 off hard with OUT low} -500 -200 0 0 0.25 0.25 {}
