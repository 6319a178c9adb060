top plates for the model: line capacitances and parasitic of both sides at the sampled common mode
* Both top plates sit at VCM and are driven in antiphase, as a conversion moves them,
* while every line is held at AC ground by its own source. A line source's current is
* that line's capacitance to its own top plate. The parasitic C_P of a top plate is the
* rest of its source's current, once the lines' sum is taken off: array wiring to VSSA
* and shield, the sampler in hold, the open calibration tie and the comparator input
* with its strobe low.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, bias and inputs
vvdda VDDA 0 {vdd}
vvccd VCCD 0 {vccd}
vvref VREF 0 {vref}
vvcm vcm_src 0 {vcm}
rvcm vcm_src VCM 1k
ibias 0 IBIAS 5u
rbias IBIAS 0 10meg
cbias IBIAS 0 1p
vinp vinp_src 0 {vcm}
rinp vinp_src VINP 500
vinn vinn_src 0 {vcm}
rinn vinn_src VINN 500

* sampler in hold, tie open, comparator before its strobe
vsample sample_ctl 0 0
vtie tie_ctl 0 0
vstrobe strobe_ctl 0 0
xbsample sample_ctl 0 0 VCCD VCCD sample sky130_fd_sc_hd__buf_4
xbtie tie_ctl 0 0 VCCD VCCD CM_EN sky130_fd_sc_hd__buf_2
xbstrobe strobe_ctl 0 0 VCCD VCCD strobe sky130_fd_sc_hd__clkbuf_4

xswp VDDA 0 sample VINP TOPP bootstrap_switch
xswn VDDA 0 sample VINN TOPN bootstrap_switch
xcm VDDA 0 CM_EN TOPP TOPN VCM cm_switch
xcmp VDDA 0 IBIAS 0 strobe TOPP TOPN outp outn comparator
xbout outp 0 0 VCCD VCCD comp_out sky130_fd_sc_hd__buf_1
xboutn outn 0 0 VCCD VCCD outn_load sky130_fd_sc_hd__buf_1

* top plates
vtopp TOPP 0 dc {vcm} ac 0.5 0
vtopn TOPN 0 dc {vcm} ac 0.5 180

* lines, side p
vbp0 bp0 0 0
vbp1 bp1 0 0
vbp2 bp2 0 0
vbp3 bp3 0 0
vbp4 bp4 0 0
vbp5 bp5 0 0
vbp6 bp6 0 0
vbp7 bp7 0 0
vbp8 bp8 0 0
vbp9 bp9 0 0
vbp10 bp10 0 0
vbp11 bp11 0 0
vbp12 bp12 0 0
vbp13 bp13 0 0
vbp14 bp14 0 0
vbp15 bp15 0 0
vbp16 bp16 0 0
vbp17 bp17 0 0
vbp18 bp18 0 0
vbp19 bp19 0 0
vbp20 bp20 0 0
vbp21 bp21 0 0
vbp22 bp22 0 0
vbp23 bp23 0 0
vbp24 bp24 0 0
vbp25 bp25 0 0
vbp26 bp26 0 0
vbp27 bp27 0 0
vbp28 bp28 0 0
vbp29 bp29 0 0
vbp30 bp30 0 0
vbp31 bp31 0 0
vbp32 bp32 0 0
vbp33 bp33 0 0
vbp34 bp34 0 0
vbp35 bp35 0 0
vbp36 bp36 0 0
vbp37 bp37 0 0
xcdacp TOPP 0
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp17 bp18
+ bp19 bp20 bp21 bp22 bp23 bp24 bp25 bp26 bp27 bp28 bp29 bp30 bp31 bp32 bp33 bp34 bp35 bp36 bp37
+ cdac

* lines, side n
vbn0 bn0 0 0
vbn1 bn1 0 0
vbn2 bn2 0 0
vbn3 bn3 0 0
vbn4 bn4 0 0
vbn5 bn5 0 0
vbn6 bn6 0 0
vbn7 bn7 0 0
vbn8 bn8 0 0
vbn9 bn9 0 0
vbn10 bn10 0 0
vbn11 bn11 0 0
vbn12 bn12 0 0
vbn13 bn13 0 0
vbn14 bn14 0 0
vbn15 bn15 0 0
vbn16 bn16 0 0
vbn17 bn17 0 0
vbn18 bn18 0 0
vbn19 bn19 0 0
vbn20 bn20 0 0
vbn21 bn21 0 0
vbn22 bn22 0 0
vbn23 bn23 0 0
vbn24 bn24 0 0
vbn25 bn25 0 0
vbn26 bn26 0 0
vbn27 bn27 0 0
vbn28 bn28 0 0
vbn29 bn29 0 0
vbn30 bn30 0 0
vbn31 bn31 0 0
vbn32 bn32 0 0
vbn33 bn33 0 0
vbn34 bn34 0 0
vbn35 bn35 0 0
vbn36 bn36 0 0
vbn37 bn37 0 0
xcdacn TOPN 0
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 bn18
+ bn19 bn20 bn21 bn22 bn23 bn24 bn25 bn26 bn27 bn28 bn29 bn30 bn31 bn32 bn33 bn34 bn35 bn36 bn37
+ cdac

* the sr latch has no preferred state at DC
.nodeset v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
set numdgt=10
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let top_p = -imag(i(vtopp) / v(topp)) / omega
let top_n = -imag(i(vtopn) / v(topn)) / omega
print top_p
print top_n
foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37
  let line_p$line = imag(i(vbp$line) / v(topp)) / omega
  let line_n$line = imag(i(vbn$line) / v(topn)) / omega
  print line_p$line
  print line_n$line
end
.endc

.end
