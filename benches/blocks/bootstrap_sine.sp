bootstrap_switch pair sampling a -1 dBFS sine near Nyquist
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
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
.param vdd=1.62
.csparam vdd={vdd}

* 31 cycles in 64 conversions (484.4 kHz), 0.535 V a side (-1 dBFS of 2.4 Vpp)
.param fin={31/64*1meg} amp=0.5348

* supplies through their bond wires
vdda vdda_src 0 {vdd}
rdda vdda_src vdda_l 1
ldda vdda_l vdda 2n
vref vref 0 1.2
xdecap vdda 0 vref 0 0 decap
vccd vccd 0 {vdd}

* sample with 344 ns of track and 656 ns of hold, through a kit buffer
vclk clk 0 pulse(0 {vdd} 0 200p 200p 344n 1u)
xbuf clk 0 0 vccd vccd sample sky130_fd_sc_hd__buf_4

* inputs through 500 ohm
vinp sinp 0 sin(0.9 {amp} {fin})
vinn sinn 0 sin(0.9 {-amp} {fin})
rinp sinp inp 500
rinn sinn inn 500

* switches, arrays with bottom plates on ground, 0.5 pF comparator and wiring each
xswp vdda 0 sample inp topp bootstrap_switch
xswn vdda 0 sample inn topn bootstrap_switch
xdacp topp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xdacn topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac
xcpp topp 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xcpn topn 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1

.save v(topp) v(topn) v(inp) v(inn) v(sinp) v(sinn) v(xswp.boot) v(xswp.cap_top) v(xswp.pgate) v(xswp.casc) v(vdda) i(vdda)
.options reltol=1e-4
.control
set num_threads=1
tran 1n 66u 0 2n

* held value at the end of hold, and drift since the start of hold
let vdiff = v(topp) - v(topn)
let held = vector(64)
let drift = vector(64)
let k = 0
while k < 64
  let t1 = (k + 2)*1u + 400n
  let t2 = (k + 2)*1u + 990n
  meas tran va find vdiff at=$&t1
  meas tran vb find vdiff at=$&t2
  let held[k] = vb
  let drift[k] = vb - va
  let k = k + 1
end
let driftmax = vecmax(abs(drift))*1e3
echo "hold_drift_max_mv $&driftmax"

* worst device voltages on the p side, and M10 in a track phase near the input peak
let vgs_ms = v(xswp.boot) - v(inp)
let vgd_ms = v(xswp.boot) - v(topp)
let vsg_m5 = v(xswp.cap_top) - v(xswp.pgate)
let vds_m10 = v(xswp.boot) - v(xswp.casc)
meas tran vgs_ms_max max vgs_ms
meas tran vgd_ms_max max vgd_ms
meas tran vsg_m5_max max vsg_m5
meas tran vds_m10_max max vds_m10
meas tran vds_m10_track max vds_m10 from=27.05u to=27.3u
meas tran boot_max max v(xswp.boot)

* supply energy over the last 64 conversions, both switches
meas tran idd avg i(vdda) from=2u to=66u
let power = -idd*vdd*1e6
echo "vdda_power_uw $&power"

* held values for sine_fit.py, without the time scale
setplot new
let held = tran1.held
print held > held.txt
.endc
.end
