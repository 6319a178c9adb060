v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier bias} -40 60 0 0 0.3 0.3 {}
T {four devices 1.25 times the diode give the tail 25 uA,\nbut only while MSW, MSP and MSN all conduct;\nat 20 uA the extracted comparator took 9.4 ns at ss\nto resolve 0.5 LSB, 8.0 ns at 25 uA} 580 60 0 0 0.2 0.2 {}
T {holds the mirror off in power-down} 260 60 0 0 0.2 0.2 {}
T {tail switch and integration stop} 1780 60 0 0 0.2 0.2 {}
T {MSP and MSN open the tail once either side of the latch has decided.\nWithout them the outputs ran down to VSSA in every strobe, and the\ncomparator drew 4.7 uA instead of 2.7 uA at tt while strobing at 16 MHz.\n1 um wide: their gates swing with the decision in every strobe.} 1780 110 0 0 0.2 0.2 {}
T {integrating preamplifier} -40 -420 0 0 0.3 0.3 {}
T {lvt pair, 28 x 0.5 in 4 fingers, 14 um2 a device:\nat 28 x 0.35 the offset sigma was 3.0 mV} -40 -240 0 0 0.2 0.2 {}
T {0.5 um precharge: a wider one kicks the outputs\nfurther above VDDA at each rising CLK} 580 -240 0 0 0.2 0.2 {}
T {no capacitor on the outputs: the drawn lines give each 12 fF,\nwhich holds the kick of the pair turning on at each strobe} 1180 -240 0 0 0.2 0.2 {}
T {strongarm latch, pfet input} -40 -1320 0 0 0.3 0.3 {}
T {the pfet pair stays off until the preamplifier outputs\nhave fallen by about one threshold, so the latch fires\nby itself once the preamplifier has built its gain.\nAt 0.15 um it fires at a smaller fall of those outputs than\nat 0.3 um, so each strobe draws less charge; the gain at ff\nand 85 C is lower, and the noise there 0.30 mV, not 0.22\n(extracted). The cross-coupled pairs are 0.15 um long too:\nat 0.3 um a 0.25 mV input after a decision of the other sign\nmissed its strobe at tt.} 500 -740 0 0 0.2 0.2 {}
T {output buffers and sr latch, 0.42 um wide as every gate here swings in each strobe,\nbut for the pfets that raise OUTP and OUTN, which set the resolve time at ss} -40 -2120 0 0 0.3 0.3 {}
T {The pmos of the static gates are 0.25 um long. At 0.15 um each\nleaks 37 nA when off at ff and 85 C, which took the power-down\ncurrent to 0.15 uA.} 1100 -2060 0 0 0.2 0.2 {}
T {One inverter on each latch output keeps the nand latch's\nstate-dependent input capacitance off the latch nodes.} 1100 -1620 0 0 0.2 0.2 {}
T {4 by 4 um mim capacitor: the pfet pair turning off at each reset\nlifted the floating latch tail to 2.02 V} 600 -1100 0 0 0.2 0.2 {}
T {a 2 by 2 um mim capacitor on each nand stack node: a falling gate pulled the floating node\n0.2 V below VSSA while the output sat at VDDA} 1900 -1760 0 0 0.2 0.2 {}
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
W=1.6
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=tail_switch}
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=tail_switch}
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=tail_switch}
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=tail_switch}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MSW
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
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l25 lab=tail_switch}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l27 lab=stop_p}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=MSP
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
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l29 lab=stop_p}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l30 lab=set_buf_n}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l31 lab=stop_n}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MSN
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
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l33 lab=stop_n}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l34 lab=reset_buf_n}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MINP
L=0.5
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l37 lab=amp_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l38 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MINN
L=0.5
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l41 lab=amp_p}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l42 lab=INN}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPP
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l46 lab=CLK}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l47 lab=amp_p}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPN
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l50 lab=CLK}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l51 lab=amp_n}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l52 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MCP
L=0.25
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
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l54 lab=CLK}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l55 lab=clk_n}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -450 0 0 {name=MCN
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
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l57 lab=clk_n}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l58 lab=CLK}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1200 0 0 {name=ML0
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
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l62 lab=clk_n}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l63 lab=latch_tail}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MLP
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l65 lab=latch_tail}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l66 lab=amp_n}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l67 lab=latch_p}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l68 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MLN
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l69 lab=latch_tail}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l70 lab=amp_p}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l71 lab=latch_n}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MXP1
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
C {devices/lab_pin.sym} 20 -830 0 1 {name=l73 lab=latch_p}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l74 lab=reset}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l75 lab=set}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MXP2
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
C {devices/lab_pin.sym} 320 -830 0 1 {name=l77 lab=latch_n}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l79 lab=reset}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MXN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l81 lab=set}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l82 lab=reset}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=MXN2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l85 lab=reset}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1000 0 0 {name=MR1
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
C {devices/lab_pin.sym} 620 -1030 0 1 {name=l89 lab=set}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l90 lab=clk_n}
C {devices/lab_pin.sym} 620 -970 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 620 -1000 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1000 0 0 {name=MR2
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
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l93 lab=reset}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l94 lab=clk_n}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1600 0 0 {name=MI1
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 20 -1630 0 1 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} -20 -1600 0 0 {name=l98 lab=set}
C {devices/lab_pin.sym} 20 -1570 0 1 {name=l99 lab=set_buf_n}
C {devices/lab_pin.sym} 20 -1600 0 1 {name=l100 lab=VDDA}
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
C {devices/lab_pin.sym} 20 -1480 0 1 {name=l101 lab=set_buf_n}
C {devices/lab_pin.sym} -20 -1450 0 0 {name=l102 lab=set}
C {devices/lab_pin.sym} 20 -1420 0 1 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 20 -1450 0 1 {name=l104 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1600 0 0 {name=MI3
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 320 -1630 0 1 {name=l105 lab=VDDA}
C {devices/lab_pin.sym} 280 -1600 0 0 {name=l106 lab=reset}
C {devices/lab_pin.sym} 320 -1570 0 1 {name=l107 lab=reset_buf_n}
C {devices/lab_pin.sym} 320 -1600 0 1 {name=l108 lab=VDDA}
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
C {devices/lab_pin.sym} 320 -1480 0 1 {name=l109 lab=reset_buf_n}
C {devices/lab_pin.sym} 280 -1450 0 0 {name=l110 lab=reset}
C {devices/lab_pin.sym} 320 -1420 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 320 -1450 0 1 {name=l112 lab=VSSA}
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
C {devices/lab_pin.sym} 20 -2030 0 1 {name=l113 lab=VDDA}
C {devices/lab_pin.sym} -20 -2000 0 0 {name=l114 lab=set_buf_n}
C {devices/lab_pin.sym} 20 -1970 0 1 {name=l115 lab=OUTP}
C {devices/lab_pin.sym} 20 -2000 0 1 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -2000 0 0 {name=MS2
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 320 -2030 0 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 280 -2000 0 0 {name=l118 lab=OUTN}
C {devices/lab_pin.sym} 320 -1970 0 1 {name=l119 lab=OUTP}
C {devices/lab_pin.sym} 320 -2000 0 1 {name=l120 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1850 0 0 {name=MS3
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
C {devices/lab_pin.sym} 20 -1880 0 1 {name=l121 lab=OUTP}
C {devices/lab_pin.sym} -20 -1850 0 0 {name=l122 lab=set_buf_n}
C {devices/lab_pin.sym} 20 -1820 0 1 {name=l123 lab=nand_p}
C {devices/lab_pin.sym} 20 -1850 0 1 {name=l124 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1850 0 0 {name=MS4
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
C {devices/lab_pin.sym} 320 -1880 0 1 {name=l125 lab=nand_p}
C {devices/lab_pin.sym} 280 -1850 0 0 {name=l126 lab=OUTN}
C {devices/lab_pin.sym} 320 -1820 0 1 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 320 -1850 0 1 {name=l128 lab=VSSA}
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
C {devices/lab_pin.sym} 620 -2030 0 1 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 580 -2000 0 0 {name=l130 lab=reset_buf_n}
C {devices/lab_pin.sym} 620 -1970 0 1 {name=l131 lab=OUTN}
C {devices/lab_pin.sym} 620 -2000 0 1 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 900 -2000 0 0 {name=MS6
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 920 -2030 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 880 -2000 0 0 {name=l134 lab=OUTP}
C {devices/lab_pin.sym} 920 -1970 0 1 {name=l135 lab=OUTN}
C {devices/lab_pin.sym} 920 -2000 0 1 {name=l136 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1850 0 0 {name=MS7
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
C {devices/lab_pin.sym} 620 -1880 0 1 {name=l137 lab=OUTN}
C {devices/lab_pin.sym} 580 -1850 0 0 {name=l138 lab=reset_buf_n}
C {devices/lab_pin.sym} 620 -1820 0 1 {name=l139 lab=nand_n}
C {devices/lab_pin.sym} 620 -1850 0 1 {name=l140 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 900 -1850 0 0 {name=MS8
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
C {devices/lab_pin.sym} 920 -1880 0 1 {name=l141 lab=nand_n}
C {devices/lab_pin.sym} 880 -1850 0 0 {name=l142 lab=OUTP}
C {devices/lab_pin.sym} 920 -1820 0 1 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} 920 -1850 0 1 {name=l144 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1200 0 0 {name=CLT model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 0 1 {name=l149 lab=latch_tail}
C {devices/lab_pin.sym} 600 -1170 0 1 {name=l150 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -1850 0 0 {name=CNP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -1880 0 1 {name=l151 lab=nand_p}
C {devices/lab_pin.sym} 1900 -1820 0 1 {name=l152 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1850 0 0 {name=CNN model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1880 0 1 {name=l153 lab=nand_n}
C {devices/lab_pin.sym} 2200 -1820 0 1 {name=l154 lab=VSSA}
