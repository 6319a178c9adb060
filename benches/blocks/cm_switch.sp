cm_switch tying two held top plates, then holding them apart
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt cm_switch VDDA VSSA CM_EN TOPP TOPN VCM
.include ../../build/xschem/cm_switch.spice
.ends
.subckt decap VDDA VSSA VREF VCCD VSSD
.include ../../build/xschem/decap.spice
.ends
.subckt bootstrap_switch VDDA VSSA SAMPLE VIN VOUT
.include ../../build/xschem/bootstrap_switch.spice
.ends
.subckt cdac TOP VSSA BOT0 BOT1 BOT2 BOT3 BOT4 BOT5 BOT6 BOT7 BOT8 BOT9 BOT10 BOT11 BOT12 BOT13 BOT14 BOT15 BOT16 BOT17 BOT18
+ BOT19 BOT20 BOT21 BOT22 BOT23 BOT24 BOT25 BOT26 BOT27 BOT28 BOT29 BOT30 BOT31 BOT32 BOT33 BOT34 BOT35 BOT36 BOT37
.include ../../build/xschem/cdac.spice
.ends
.temp -20
.param vdd=1.62 edge=300p

* supplies through their bond wires
vdda vdda_src 0 {vdd}
rdda vdda_src vdda_r 1
ldda vdda_r vdda 2n
vref vref 0 1.2
xdecap vdda 0 vref 0 0 decap
vccd vccd 0 {vdd}

* inputs 70 mV apart around 0.9 V, later at the ends of the range
vinp sinp 0 pwl(0 0.935 900n 0.935 950n 1.5)
vinn sinn 0 pwl(0 0.865 900n 0.865 950n 0.3)
rinp sinp inp 500
rinn sinn inn 500

* sample twice, then hold
vclk clk 0 pwl(0 {vdd} 300n {vdd} '300n+edge' 0 1000n 0 '1000n+edge' {vdd} 1300n {vdd} '1300n+edge' 0)
xbuf clk 0 0 vccd vccd sample sky130_fd_sc_hd__buf_2
xswp vdda 0 sample inp topp bootstrap_switch
xswn vdda 0 sample inn topn bootstrap_switch

* arrays with bottom plates on ground, 0.5 pF comparator and wiring each
xdacp topp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xdacn topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xcpp topp 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xcpn topn 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

* common mode through 1 kohm, enable for one clock cycle from 400 ns
vcm cm_src 0 0.9
rcm cm_src vcm 1k
ven en_src 0 pwl(0 0 400n 0 '400n+edge' {vdd} 462.5n {vdd} '462.5n+edge' 0)
xen en_src 0 0 vccd vccd cm_en sky130_fd_sc_hd__buf_2
xcm vdda 0 cm_en topp topn vcm cm_switch

.save v(topp) v(topn) v(cm_en) v(vcm)
.options reltol=1e-4
.control
set num_threads=1
tran 50p 2400n 0 200p

* differential tie, 0.02 lsb of 2.28 mV
let vdiff = v(topp) - v(topn)
let error = abs(vdiff)
meas tran diff_start find vdiff at=399n
meas tran diff_62 find vdiff at=462n
meas tran t_tie when error=45.6u cross=last from=400n to=462n
let tie_ns = (t_tie - 400.15n)*1e9
let diff_62_lsb = diff_62/2.28m
echo "tie_ns $&tie_ns diff_at_62ns_lsb $&diff_62_lsb"

* charge injection at opening, differential and common mode
meas tran diff_open find vdiff at=880n
let vcmtop = (v(topp) + v(topn))/2
meas tran cm_closed find vcmtop at=462n
meas tran cm_open find vcmtop at=880n
let inject_lsb = (diff_open - diff_62)/2.28m
let inject_cm_mv = (cm_open - cm_closed)*1e3
echo "injection_diff_lsb $&inject_lsb injection_cm_mv $&inject_cm_mv"

* drift of plates held at 1.5 V and 0.3 V for 1 us
meas tran p_a find v(topp) at=1400n
meas tran p_b find v(topp) at=2400n
meas tran n_a find v(topn) at=1400n
meas tran n_b find v(topn) at=2400n
let drift_p_mv = (p_b - p_a)*1e3
let drift_n_mv = (n_b - n_a)*1e3
echo "hold_drift_topp_mv $&drift_p_mv hold_drift_topn_mv $&drift_n_mv"
.endc
.end
