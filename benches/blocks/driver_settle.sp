dac_driver settling of an 8-element move on one side's array
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt dac_driver VDDA VSSA VREF IN OUT
.include ../../build/xschem/dac_driver.spice
.ends
.subckt bootstrap_switch VDDA VSSA SAMPLE VIN VOUT
.include ../../build/xschem/bootstrap_switch.spice
.ends
.subckt cdac TOP VSSA BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 BOT12 BOT13 BOT14 BOT15 BOT16 BOT17 BOT18
+ BOT19 BOT20 BOT21 BOT22 BOT23 BOT24 BOT25 BOT26 BOT27 BOT28 BOT29 BOT30 BOT31 BOT32 BOT33 BOT34 BOT35 BOT36 BOT37
.include ../../build/xschem/cdac.spice
.ends
.subckt decap VDDA VSSA VREF VCCD VSSD
.include ../../build/xschem/decap.spice
.ends
.temp -20
.param vdd=1.62 vref=1.2 edge=300p
.csparam vdd={vdd}
.csparam vref_level={vref}

* supplies and reference through their bond wires
vdda vdda_src 0 {vdd}
rdda vdda_src vdda_r 1
ldda vdda_r vdda 2n
vref vref_src 0 {vref}
rref vref_src vref_r 5
lref vref_r vref 2n
vccd vccd 0 {vdd}
xdecap vdda 0 vref 0 0 decap

* top plate sampled at 0.9 V, then held
vclk clk 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
xbuf clk 0 0 vccd vccd sample sky130_fd_sc_hd__buf_2
vcm cm_src 0 0.9
rcm cm_src cm 500
xsw vdda 0 sample cm top bootstrap_switch
xdac top 0 bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9 bot10 bot11 bot12 bot13 bot14 bot15 bot16 bot17 bot18 bot19 bot20 bot21 bot22 bot23 bot24 bot25 bot26 bot27 bot28 bot29 bot30 bot31 bot32 bot33 bot34 bot35 bot36 bot37 cdac
* 0.5 pF of comparator input and routing on the top plate
xcp top 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

* T1 to T16 at vref, T17 to T24 move up at 400 ns and down at 700 ns, the rest at ground
vstep step 0 pwl(0 0 400n 0 '400n+edge' {vdd} 700n {vdd} '700n+edge' 0)
rin16 step in16 100
rin17 step in17 100
rin18 step in18 100
rin19 step in19 100
rin20 step in20 100
rin21 step in21 100
rin22 step in22 100
rin23 step in23 100

* one driver for each element line, with 30 fF of wiring on every line
xd0 vdda 0 vref vccd bot0 dac_driver
xw0 bot0 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd1 vdda 0 vref vccd bot1 dac_driver
xw1 bot1 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd2 vdda 0 vref vccd bot2 dac_driver
xw2 bot2 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd3 vdda 0 vref vccd bot3 dac_driver
xw3 bot3 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd4 vdda 0 vref vccd bot4 dac_driver
xw4 bot4 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd5 vdda 0 vref vccd bot5 dac_driver
xw5 bot5 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd6 vdda 0 vref vccd bot6 dac_driver
xw6 bot6 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd7 vdda 0 vref vccd bot7 dac_driver
xw7 bot7 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd8 vdda 0 vref vccd bot8 dac_driver
xw8 bot8 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd9 vdda 0 vref vccd bot9 dac_driver
xw9 bot9 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd10 vdda 0 vref vccd bot10 dac_driver
xw10 bot10 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd11 vdda 0 vref vccd bot11 dac_driver
xw11 bot11 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd12 vdda 0 vref vccd bot12 dac_driver
xw12 bot12 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd13 vdda 0 vref vccd bot13 dac_driver
xw13 bot13 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd14 vdda 0 vref vccd bot14 dac_driver
xw14 bot14 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd15 vdda 0 vref vccd bot15 dac_driver
xw15 bot15 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd16 vdda 0 vref in16 bot16 dac_driver
xw16 bot16 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd17 vdda 0 vref in17 bot17 dac_driver
xw17 bot17 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd18 vdda 0 vref in18 bot18 dac_driver
xw18 bot18 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd19 vdda 0 vref in19 bot19 dac_driver
xw19 bot19 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd20 vdda 0 vref in20 bot20 dac_driver
xw20 bot20 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd21 vdda 0 vref in21 bot21 dac_driver
xw21 bot21 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd22 vdda 0 vref in22 bot22 dac_driver
xw22 bot22 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd23 vdda 0 vref in23 bot23 dac_driver
xw23 bot23 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd24 vdda 0 vref 0 bot24 dac_driver
xw24 bot24 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd25 vdda 0 vref 0 bot25 dac_driver
xw25 bot25 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd26 vdda 0 vref 0 bot26 dac_driver
xw26 bot26 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd27 vdda 0 vref 0 bot27 dac_driver
xw27 bot27 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd28 vdda 0 vref 0 bot28 dac_driver
xw28 bot28 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd29 vdda 0 vref 0 bot29 dac_driver
xw29 bot29 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd30 vdda 0 vref 0 bot30 dac_driver
xw30 bot30 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd31 vdda 0 vref 0 bot31 dac_driver
xw31 bot31 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd32 vdda 0 vref 0 bot32 dac_driver
xw32 bot32 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd33 vdda 0 vref 0 bot33 dac_driver
xw33 bot33 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd34 vdda 0 vref 0 bot34 dac_driver
xw34 bot34 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd35 vdda 0 vref 0 bot35 dac_driver
xw35 bot35 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd36 vdda 0 vref 0 bot36 dac_driver
xw36 bot36 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1
xd37 vdda 0 vref 0 bot37 dac_driver
xw37 bot37 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1

.save v(top) v(bot16) v(in16) v(vref) i(vref) i(vdda) @m.xd16.xm4.msky130_fd_pr__nfet_01v8[id] @m.xd16.xm3.msky130_fd_pr__pfet_01v8[id]
.options reltol=1e-4
.control
set num_threads=1
tran 20p 1000n 0 50p

* residue 15 ns after the middle of each input edge, against the value 280 ns on
* one lsb is 2.28 mV differential, which is 1.14 mV on one plate
let lsb_mv = 1.14
meas tran up_15 find v(top) at=415.15n
meas tran up_end find v(top) at=680n
meas tran up_near find v(top) at=600n
meas tran down_15 find v(top) at=715.15n
meas tran down_end find v(top) at=980n
meas tran down_near find v(top) at=900n
let step_mv = (up_end - down_end)*1e3
let residue_up_mv = (up_15 - up_end)*1e3
let residue_down_mv = (down_15 - down_end)*1e3
let drift_mv = max(abs(up_near - up_end), abs(down_near - down_end))*1e3
let residue_up_lsb = residue_up_mv/lsb_mv
let residue_down_lsb = residue_down_mv/lsb_mv
echo "top_step_mv $&step_mv"
echo "residue_up_mv $&residue_up_mv residue_up_lsb $&residue_up_lsb"
echo "residue_down_mv $&residue_down_mv residue_down_lsb $&residue_down_lsb"
let residue_lsb = max(abs(residue_up_lsb), abs(residue_down_lsb))
echo "late_drift_mv $&drift_mv"
echo "residue_lsb $&residue_lsb"

* time from the middle of the input edge until the top plate stays within 0.25 lsb
let band = 0.25*lsb_mv*1e-3
let error_up = abs(v(top) - up_end)
let error_down = abs(v(top) - down_end)
meas tran t_up when error_up=$&band cross=last from=400n to=690n
meas tran t_down when error_down=$&band cross=last from=700n to=990n
let settle_up_ns = (t_up - 400.15n)*1e9
let settle_down_ns = (t_down - 700.15n)*1e9
echo "settle_up_ns $&settle_up_ns settle_down_ns $&settle_down_ns"
meas tran vref_min min v(vref) from=400n to=700n
meas tran vref_max max v(vref) from=700n to=1000n
let vref_dip_mv = (vref_level - vref_min)*1e3
let vref_peak_mv = (vref_max - vref_level)*1e3
echo "vref_dip_mv $&vref_dip_mv vref_peak_mv $&vref_peak_mv"

* supply energy of each move from vref and vdda, with no idle term since leakage is a few nA
let p_ref = -i(vref)*vref_level
let p_dda = -i(vdda)*vdd
meas tran e_ref_up integ p_ref from=395n to=695n
meas tran e_dda_up integ p_dda from=395n to=695n
meas tran e_ref_down integ p_ref from=695n to=995n
meas tran e_dda_down integ p_dda from=695n to=995n
let e_up_pj = (e_ref_up + e_dda_up)*1e12
let e_down_pj = (e_ref_down + e_dda_down)*1e12
let e_pre_pj = (e_dda_up + e_dda_down)*1e12
echo "energy_up_pj $&e_up_pj energy_down_pj $&e_down_pj predriver_pj_both_edges $&e_pre_pj"

* crossing current in one output stage
let i_cross_up = @m.xd16.xm4.msky130_fd_pr__nfet_01v8[id]
meas tran q_cross_up integ i_cross_up from=399n to=420n
let i_cross_down = @m.xd16.xm3.msky130_fd_pr__pfet_01v8[id]
meas tran q_cross_down integ i_cross_down from=699n to=720n
let crossing_fc = max(abs(q_cross_up), abs(q_cross_down))*1e15
echo "crossing_charge_fc $&crossing_fc"
.endc
.end
