bootstrap_switch on-resistance from 0.3 to 1.5 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt bootstrap_switch VDDA VSSA SAMPLE VIN VOUT
.include ../../build/xschem/bootstrap_switch.spice
.ends
.temp -20
.param vdd=1.62 vin=0.9 step=10m

* supplies
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vccd vccd 0 {vdd}

* sample through a kit buffer, one conversion of hold then track
vclk clk 0 pulse(0 {vdd} 656n 200p 200p 344n 1u)
xbuf clk 0 0 vccd vccd sample sky130_fd_sc_hd__buf_2

* input and output forced 10 mV apart
vin vin 0 {vin}
vout vout 0 {vin-step}
xsw vdda 0 sample vin vout bootstrap_switch

.control
set num_threads=1
let vlist = 0.3 + 0.1*vector(13)
let ron = 0*vlist
let vgs = 0*vlist
let k = 0
while k < 13
  alter vin dc = vlist[k]
  alter vout dc = vlist[k] - 0.01
  tran 0.5n 1u
  meas tran iout avg i(vout) from=0.95u to=0.99u
  let drive = v(xsw.boot) - v(vin)
  meas tran vboost avg drive from=0.95u to=0.99u
  let ron[k] = 0.01/abs(iout)
  let vgs[k] = vboost
  let k = k + 1
end
print vlist ron vgs
let ronmax = vecmax(ron)
echo "ron_max_ohm $&ronmax"
.endc
.end
