v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier bias} -40 60 0 0 0.3 0.3 {}
T {four copies of the diode give a 20 uA tail} 580 60 0 0 0.2 0.2 {}
T {holds the mirror off in power-down} 260 60 0 0 0.2 0.2 {}
T {preamplifier} -40 -420 0 0 0.3 0.3 {}
T {lvt pair, 28 x 0.35 in 4 fingers:
9.8 um2 a device keeps the offset sigma near 2 mV} -40 -240 0 0 0.2 0.2 {}
T {about 60 kohm each, gain 9 to 13} 580 -240 0 0 0.2 0.2 {}
T {8 fF across the outputs sets the
noise bandwidth, tau about 1.8 ns} 1180 -240 0 0 0.2 0.2 {}
T {strongarm latch} -40 -1320 0 0 0.3 0.3 {}
T {4 um pair: its offset is under 1 mV at the input} 500 -810 0 0 0.2 0.2 {}
T {output buffers and sr latch} -40 -2120 0 0 0.3 0.3 {}
T {The pmos of the static gates are 0.25 um long. At 0.15 um each
leaks 37 nA when off at ff and 85 C, which took the power-down
current to 0.15 uA.} 1100 -2060 0 0 0.2 0.2 {}
T {Two inverters give the strongarm the same load on both sides
whatever the sr latch holds. Driving the nand latch directly
made it repeat its last decision with 10 mV at its gates.} 1100 -1620 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -2600 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -600 -2560 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -600 -2520 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -600 -2480 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -600 -2440 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -600 -2400 0 0 {name=p6 lab=INP}
C {devices/ipin.sym} -600 -2360 0 0 {name=p7 lab=INN}
C {devices/opin.sym} -600 -2320 0 0 {name=p8 lab=OUTP}
C {devices/opin.sym} -600 -2280 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MPD
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MT2
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=IBIAS}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT3
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=IBIAS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MT4
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MINP
L=0.35
W=28
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l25 lab=amp_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MINN
L=0.35
W=28
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l29 lab=amp_p}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RLN
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l34 lab=amp_n}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l35 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RLP
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l37 lab=amp_p}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l38 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CF model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l39 lab=amp_p}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l40 lab=amp_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=ML0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l41 lab=latch_tail}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MLP
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l45 lab=latch_p}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l46 lab=amp_p}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l47 lab=latch_tail}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MLN
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l49 lab=latch_n}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l50 lab=amp_n}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l51 lab=latch_tail}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MXN1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l53 lab=set_n}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l54 lab=reset_n}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l55 lab=latch_p}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=MXN2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l57 lab=reset_n}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l58 lab=set_n}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l59 lab=latch_n}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=MXP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l62 lab=reset_n}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l63 lab=set_n}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1200 0 0 {name=MXP2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l65 lab=VDDA}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l66 lab=set_n}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l67 lab=reset_n}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1200 0 0 {name=MR1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l70 lab=CLK}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l71 lab=set_n}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1200 0 0 {name=MR2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l73 lab=VDDA}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l74 lab=CLK}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l75 lab=reset_n}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MR3
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l78 lab=CLK}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l79 lab=latch_p}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1200 0 0 {name=MR4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l82 lab=CLK}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l83 lab=latch_n}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1600 0 0 {name=MI1
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l86 lab=set_n}
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l87 lab=set}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1450 0 0 {name=MI2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1480 0 1 {name=l89 lab=set}
C {devices/lab_pin.sym} -20 -1450 0 0 {name=l90 lab=set_n}
C {devices/lab_pin.sym} 20 -1420 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 20 -1450 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1600 0 0 {name=MI3
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1630 0 1 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 280 -1600 0 0 {name=l94 lab=reset_n}
C {devices/lab_pin.sym} 320 -1570 0 1 {name=l95 lab=reset}
C {devices/lab_pin.sym} 320 -1600 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1450 0 0 {name=MI4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1480 0 1 {name=l97 lab=reset}
C {devices/lab_pin.sym} 280 -1450 0 0 {name=l98 lab=reset_n}
C {devices/lab_pin.sym} 320 -1420 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 320 -1450 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1600 0 0 {name=MI5
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1630 0 1 {name=l101 lab=VDDA}
C {devices/lab_pin.sym} 580 -1600 0 0 {name=l102 lab=set}
C {devices/lab_pin.sym} 620 -1570 0 1 {name=l103 lab=set_buf_n}
C {devices/lab_pin.sym} 620 -1600 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1450 0 0 {name=MI6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1480 0 1 {name=l105 lab=set_buf_n}
C {devices/lab_pin.sym} 580 -1450 0 0 {name=l106 lab=set}
C {devices/lab_pin.sym} 620 -1420 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 620 -1450 0 1 {name=l108 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1600 0 0 {name=MI7
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1630 0 1 {name=l109 lab=VDDA}
C {devices/lab_pin.sym} 880 -1600 0 0 {name=l110 lab=reset}
C {devices/lab_pin.sym} 920 -1570 0 1 {name=l111 lab=reset_buf_n}
C {devices/lab_pin.sym} 920 -1600 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1450 0 0 {name=MI8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1480 0 1 {name=l113 lab=reset_buf_n}
C {devices/lab_pin.sym} 880 -1450 0 0 {name=l114 lab=reset}
C {devices/lab_pin.sym} 920 -1420 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 920 -1450 0 1 {name=l116 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -2000 0 0 {name=MS1
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -2030 0 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} -20 -2000 0 0 {name=l118 lab=set_buf_n}
C {devices/lab_pin.sym} 20 -1970 0 1 {name=l119 lab=OUTP}
C {devices/lab_pin.sym} 20 -2000 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -2000 0 0 {name=MS2
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -2030 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 280 -2000 0 0 {name=l122 lab=OUTN}
C {devices/lab_pin.sym} 320 -1970 0 1 {name=l123 lab=OUTP}
C {devices/lab_pin.sym} 320 -2000 0 1 {name=l124 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1850 0 0 {name=MS3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1880 0 1 {name=l125 lab=OUTP}
C {devices/lab_pin.sym} -20 -1850 0 0 {name=l126 lab=set_buf_n}
C {devices/lab_pin.sym} 20 -1820 0 1 {name=l127 lab=nand_p}
C {devices/lab_pin.sym} 20 -1850 0 1 {name=l128 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1850 0 0 {name=MS4
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1880 0 1 {name=l129 lab=nand_p}
C {devices/lab_pin.sym} 280 -1850 0 0 {name=l130 lab=OUTN}
C {devices/lab_pin.sym} 320 -1820 0 1 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 320 -1850 0 1 {name=l132 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -2000 0 0 {name=MS5
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -2030 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 580 -2000 0 0 {name=l134 lab=reset_buf_n}
C {devices/lab_pin.sym} 620 -1970 0 1 {name=l135 lab=OUTN}
C {devices/lab_pin.sym} 620 -2000 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -2000 0 0 {name=MS6
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -2030 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 880 -2000 0 0 {name=l138 lab=OUTP}
C {devices/lab_pin.sym} 920 -1970 0 1 {name=l139 lab=OUTN}
C {devices/lab_pin.sym} 920 -2000 0 1 {name=l140 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1850 0 0 {name=MS7
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1880 0 1 {name=l141 lab=OUTN}
C {devices/lab_pin.sym} 580 -1850 0 0 {name=l142 lab=reset_buf_n}
C {devices/lab_pin.sym} 620 -1820 0 1 {name=l143 lab=nand_n}
C {devices/lab_pin.sym} 620 -1850 0 1 {name=l144 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1850 0 0 {name=MS8
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -1880 0 1 {name=l145 lab=nand_n}
C {devices/lab_pin.sym} 880 -1850 0 0 {name=l146 lab=OUTP}
C {devices/lab_pin.sym} 920 -1820 0 1 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 920 -1850 0 1 {name=l148 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -800 0 0 {name=MKP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l149 lab=CLK}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l150 lab=amp_p}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l151 lab=CLK}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l152 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -800 0 0 {name=MKN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l153 lab=CLK}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l154 lab=amp_n}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l155 lab=CLK}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l156 lab=VSSA}
T {MKP and MKN, half the latch pair with drain and source on CLK, take back the charge
that MLP and MLN put on the preamplifier outputs at each CLK edge. Without them a
cut-off output rose up to 0.38 V above VDDA at each reset.} 1100 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1850 0 0 {name=CNP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1880 0 1 {name=l157 lab=nand_p}
C {devices/lab_pin.sym} 1900 -1820 0 1 {name=l158 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1850 0 0 {name=CNN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1880 0 1 {name=l159 lab=nand_n}
C {devices/lab_pin.sym} 2200 -1820 0 1 {name=l160 lab=VSSA}
T {a 2 by 2 um mim capacitor on each nand stack node: a falling gate pulled the floating node
0.2 V below VSSA while the output sat at VDDA} 1900 -1760 0 0 0.2 0.2 {}
