comparator input-referred noise for the model
* An estimate from .noise, because ngspice has no periodic noise analysis and its
* devices are silent in transient. Two terms add in power.
*
* Preamplifier: total noise at its outputs from 1 kHz to 10 GHz over its gain at
* 1 kHz, with CLK low, so the latch loads it as it does just before the strobe and
* the bias point has no positive feedback.
*
* Latch: a transient strobe gives the integration window T, from CLK at half swing
* until the common mode of the latch drains has fallen by 0.45 V. The latch is then
* frozen halfway through that fall (CLK high, drains held at VDDA - 0.225 V and the
* cross-coupled outputs at VDDA, through resistors that make no noise), and .noise
* gives the spectra of its own devices at the drains. Their sum is referred to the
* latch gates by the drain gain at 1 kHz, weighted by sinc^2(pi f T), which is the
* average over the window, integrated to 1 THz and divided by the preamplifier gain.
* Noise during regeneration, after the window, is left out.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vpd pd 0 0

* strobe level for .op and .noise, plus one edge for the window
vclk clk_level 0 0
vedge clk_src clk_level pwl(0 0 1n 0 1.2n {vccd})
rclk clk_src clk_in 50
xclk clk_in 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4
cwclk clk 0 25f

* bias current, off-chip source impedance
ibias 0 ibias 5u
rbias ibias 0 10meg
cbias ibias 0 1p

* array top plates
vcm cm 0 {vcm}
vin vdiff 0 dc 0 ac 1
ep drive_p cm vdiff 0 0.5
en drive_n cm vdiff 0 -0.5
cp drive_p inp 10.6p
cn drive_n inn 10.6p
rp inp cm 1g noisy=0
rn inn cm 1g noisy=0

* controller inputs
coutp outp 0 5f
coutn outn 0 5f

xdut vdda 0 ibias pd clk inp inn outp outn comparator

* latch holds, open until the latch is frozen
vhold_drain hold_drain 0 {vdd-0.225}
vhold_out hold_out 0 {vdd}
rhold_p hold_drain xdut.latch_p 1e12 noisy=0
rhold_n hold_drain xdut.latch_n 1e12 noisy=0
rhold_set hold_out xdut.set_n 1e12 noisy=0
rhold_reset hold_out xdut.reset_n 1e12 noisy=0

* the sr latch has no preferred state at DC
.nodeset v(outp)=0 v(outn)={vdd}
.csparam supply={vdd}
.csparam clock_supply={vccd}

.control
set num_threads=1

* preamplifier
noise v(xdut.amp_p, xdut.amp_n) vin dec 20 1k 10G
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let preamp = noise2.onoise_total / gain
set gain_value = $&gain
set preamp_value = $&preamp

* integration window
tran 1p 2n
let drain_cm = (v(xdut.latch_p) + v(xdut.latch_n)) / 2
let clock_half = clock_supply / 2
let drain_end = supply - 0.45
let t_edge = -1
let t_end = -1
meas tran t_edge when v(clk)=$&clock_half rise=1
meas tran t_end when drain_cm=$&drain_end fall=1
let window = t_end - t_edge
set window_value = $&window
set window_found = 0
if t_edge > 0 & t_end > t_edge
  set window_found = 1
end

* latch frozen
alter vclk dc = $&clock_supply
alter rhold_p = 10
alter rhold_n = 10
alter rhold_set = 10
alter rhold_reset = 10
ac lin 1 1k 1k
let drain_gain = abs(v(xdut.latch_p) - v(xdut.latch_n)) / abs(v(xdut.amp_p) - v(xdut.amp_n))
set drain_gain_value = $&drain_gain
noise v(xdut.latch_p, xdut.latch_n) vin dec 20 1k 1T 1
setplot noise3
let own = onoise.m.xdut.xml0.msky130_fd_pr__nfet_01v8^2
let own = own + onoise.m.xdut.xmlp.msky130_fd_pr__nfet_01v8^2
let own = own + onoise.m.xdut.xmln.msky130_fd_pr__nfet_01v8^2
let own = own + onoise.m.xdut.xmxn1.msky130_fd_pr__nfet_01v8^2
let own = own + onoise.m.xdut.xmxn2.msky130_fd_pr__nfet_01v8^2
let own = own + onoise.m.xdut.xmxp1.msky130_fd_pr__pfet_01v8^2
let own = own + onoise.m.xdut.xmxp2.msky130_fd_pr__pfet_01v8^2
let own = own + onoise.m.xdut.xmr1.msky130_fd_pr__pfet_01v8^2
let own = own + onoise.m.xdut.xmr2.msky130_fd_pr__pfet_01v8^2
let own = own + onoise.m.xdut.xmr3.msky130_fd_pr__pfet_01v8^2
let own = own + onoise.m.xdut.xmr4.msky130_fd_pr__pfet_01v8^2
let f = real(frequency)
let x = pi * f * $window_value
let weighted = own * (sin(x) / x)^2 / $drain_gain_value^2
let last = length(f) - 1
let before = last - 1
let upper = weighted[1,$&last]
let lower = weighted[0,$&before]
let step = f[1,$&last] - f[0,$&before]
let gate_var = mean((upper + lower) / 2 * step) * last
let latch = sqrt(gate_var) / $gain_value

let noise_mv = 1e3 * sqrt($preamp_value^2 + latch^2)
let preamp_mv = 1e3 * $preamp_value
let latch_mv = 1e3 * latch
let latch_gate_mv = 1e3 * sqrt(gate_var)
let window_ps = 1e12 * $window_value
let preamp_gain = $gain_value
if $window_found = 1
  echo "preamp_gain = $&preamp_gain"
  echo "window_ps = $&window_ps"
  echo "latch_gate_mv = $&latch_gate_mv"
  echo "preamp_mv = $&preamp_mv"
  echo "latch_mv = $&latch_mv"
  echo "noise_mv = $&noise_mv"
else
  echo "error: no integration window found"
end
.endc

.end
