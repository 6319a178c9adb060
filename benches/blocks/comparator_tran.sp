comparator strobes, resolve time and power-down current

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vccd=1.8 vcm=0.9
.param half_lsb=1.15m
.param sleep=1.08u

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* bias current, switched off for sleep
ibias 0 ibias pwl(0 5u {sleep} 5u {sleep+10n} 0)
rbias ibias 0 10meg
cbias ibias 0 1p

* power-down from the controller
vpd pd_drive 0 pwl(0 0 {sleep} 0 {sleep+0.2n} {vdd})
rpd pd_drive pd 100

* clock: 50 ohm, 1 ns edges, stopped low for sleep, then a kit buffer
vclock clock_free 0 pulse(0 {vccd} 31.25n 1n 1n 30.25n 62.5n)
bclock clock_gated 0 v=v(clock_free)*(time < {sleep} ? 1 : 0)
rclock clock_gated clock_in 50
xclock clock_in 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4

* differential input, changed 2.5 ns after each falling edge. Each half-LSB
* input follows a decision of the other sign, some of them from 600 mV, to
* show that the latch keeps no memory.
vdiff diff 0 pwl(0 -50m
+ 65n -50m 66n {half_lsb}
+ 127.5n {half_lsb} 128.5n {-half_lsb}
+ 190n {-half_lsb} 191n 50m
+ 252.5n 50m 253.5n {-half_lsb}
+ 315n {-half_lsb} 316n {half_lsb}
+ 377.5n {half_lsb} 378.5n -600m
+ 440n -600m 441n {half_lsb}
+ 502.5n {half_lsb} 503.5n {-half_lsb}
+ 565n {-half_lsb} 566n 600m
+ 627.5n 600m 628.5n {-half_lsb}
+ 690n {-half_lsb} 691n {half_lsb}
+ 752.5n {half_lsb} 753.5n -100m
+ 815n -100m 816n {half_lsb}
+ 877.5n {half_lsb} 878.5n {-half_lsb}
+ 940n {-half_lsb} 941n {half_lsb}
+ 1002.5n {half_lsb} 1003.5n {-half_lsb})

* array top plates, 10.6 pF each behind 100 ohm
ep drive_p 0 vol='vcm + v(diff)/2'
en drive_n 0 vol='vcm - v(diff)/2'
rp drive_p inp 100
rn drive_n inn 100
cp inp 0 10.6p
cn inn 0 10.6p

* controller inputs
coutp outp 0 5f
coutn outn 0 5f

xdut vdda 0 ibias pd clk inp inn outp outn comparator

.ic v(outp)=0 v(outn)={vdd}
.csparam supply={vdd}
.csparam clock_supply={vccd}

.control
set num_threads=1
save v(clk) v(outp) v(outn) i(vdda)
tran 25p 2u
let half = supply / 2
let clock_half = clock_supply / 2

* half-LSB strobes, each after a decision of the other sign
let worst = 0
foreach strobe 1 5 7 11 13 15 2 4 8 10 14 16
  let start = 31.25e-9 + 62.5e-9 * $strobe - 5e-9
  let delay = 1
  if $strobe % 2
    meas tran delay trig v(clk) val=$&clock_half td=$&start rise=1 targ v(outp) val=$&half td=$&start rise=1
  else
    meas tran delay trig v(clk) val=$&clock_half td=$&start rise=1 targ v(outn) val=$&half td=$&start rise=1
  end
  if delay gt worst
    let worst = delay
  end
end
let resolve_ns = worst * 1e9

* outp as the controller samples it, on each falling edge
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let strobe = 0
while strobe < 17
  let at_edge = 62.5e-9 * (strobe + 1)
  let sampled = -1
  meas tran sampled find v(outp) at=$&at_edge
  let errors = errors + abs((sampled gt half) - expected[strobe])
  let strobe = strobe + 1
end

meas tran strobing avg i(vdda) from=62.5n to=1062.5n
meas tran sleeping avg i(vdda) from=1.8u to=2u
let supply_ua = -strobing * 1e6
let power_uw = (supply_ua + 5) * supply
let pd_current_ua = -sleeping * 1e6
echo "resolve_ns = $&resolve_ns"
echo "errors = $&errors"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
echo "pd_current_ua = $&pd_current_ua"
.endc

.end
