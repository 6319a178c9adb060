comparator input-referred noise
* An estimate from .noise, because ngspice has no periodic noise analysis and its
* devices are silent in transient. The preamplifier integrates its pair's current
* onto its output nodes for a window T and has no steady operating point, so the
* bench measures the window in a transient strobe and freezes the circuit at points
* inside it. Three terms add in power.
*
* Window: from the preamplifier common mode falling 20 mV below VDDA until the
* common mode of the latch pair's drains has risen by 0.45 V from its level at the
* strobe, where the latch takes over. The outputs have then fallen by dv.
*
* Preamplifier: frozen halfway through its fall (CLK high, outputs held at
* VDDA - dv/2 and the latch outputs at VSSA, through resistors that make no noise).
* The input-referred spectrum from .noise, weighted by sinc^2(pi f T), the average
* of the pair's current over the window, is integrated to 1 THz.
*
* Reset: kT/C left on each output by the precharge, referred by the integration
* gain G = gm T / C, with C = I T / (2 dv) from the tail current I of the frozen
* point. kT comes from the noise of a resistor at the temperature of the run.
*
* Latch: frozen halfway through its own integration (preamplifier outputs held at
* VDDA - dv, latch drains 0.225 V above their level at the strobe, latch outputs at
* VSSA). The total spectrum at its drains, which the latch devices make, is referred
* to its gates by the drain gain, weighted by its window (the drains rising by 0.045
* to 0.45 V) and divided by G.
* Noise added during regeneration is left out.

.param vdd=1.8 vccd=1.8 vcm=0.9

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

* holds, open until a point is frozen
vhold_amp hold_amp 0 {vdd}
vhold_drain hold_drain 0 0.225
rhold_ap hold_amp xdut.amp_p 1e12 noisy=0
rhold_an hold_amp xdut.amp_n 1e12 noisy=0
rhold_dp hold_drain xdut.latch_p 1e12 noisy=0
rhold_dn hold_drain xdut.latch_n 1e12 noisy=0
rhold_set 0 xdut.set 1e12 noisy=0
rhold_reset 0 xdut.reset 1e12 noisy=0

* kT: 1 kohm of noise through 500 ohm
vkt kt_in 0 dc 0 ac 1
rkt_in kt_in kt 1k noisy=0
rkt kt 0 1k

* the sr latch has no preferred state at DC
.nodeset v(outp)=0 v(outn)={vdd}
.csparam supply={vdd}
.csparam clock_supply={vccd}

.control
set num_threads=1

* thermal energy
noise v(kt) vkt lin 1 1k 1k
let kt_value = noise1.onoise_spectrum^2 / 1000
set kt_text = $&kt_value

* integration window; the strobe is high for 30 ns at 16 MHz, and a comparator that is
* slow to fire must still be found firing within it
tran 1p 30n
let amp_cm = (v(xdut.amp_p) + v(xdut.amp_n)) / 2
let drain_cm = (v(xdut.latch_p) + v(xdut.latch_n)) / 2
let amp_start = supply - 0.02
let clock_half = clock_supply / 2
let t_edge = -1
let t_start = -1
let t_fire = -1
let t_drain = -1
let amp_fire = -1
let drain_rest = -1
meas tran t_edge when v(clk)=$&clock_half rise=1
meas tran drain_rest find drain_cm at=$&t_edge
let drain_begin = drain_rest + 0.045
let drain_end = drain_rest + 0.45
set drain_rest_text = $&drain_rest
meas tran t_start when amp_cm=$&amp_start fall=1
meas tran t_drain when drain_cm=$&drain_begin rise=1
meas tran t_fire when drain_cm=$&drain_end rise=1
meas tran amp_fire find amp_cm at=$&t_fire
let window = t_fire - t_start
let latch_window = t_fire - t_drain
let dv = supply - amp_fire
set window_text = $&window
set latch_window_text = $&latch_window
set dv_text = $&dv
set window_found = 0
if t_edge > 0 & t_start > t_edge & t_drain > t_edge & t_fire > t_start & t_fire > t_drain & dv > 0.1
  set window_found = 1
end

* preamplifier frozen halfway through its fall
let amp_mid = supply - dv / 2
alter vhold_amp dc = $&amp_mid
alter vclk dc = $&clock_supply
alter rhold_ap = 10
alter rhold_an = 10
alter rhold_set = 10
alter rhold_reset = 10
op
let tail_current = abs(i(vhold_amp))
set tail_text = $&tail_current
ac lin 1 1k 1k
let gm = abs(v(xdut.amp_p) - v(xdut.amp_n)) / 10
set gm_text = $&gm
noise v(xdut.amp_p, xdut.amp_n) vin dec 20 1k 1T 1
setplot noise2
let f = real(frequency)
let x = pi * f * $window_text
let weighted = inoise_spectrum^2 * (sin(x) / x)^2
let last = length(f) - 1
let before = last - 1
let upper = weighted[1,$&last]
let lower = weighted[0,$&before]
let step = f[1,$&last] - f[0,$&before]
let preamp = sqrt(mean((upper + lower) / 2 * step) * last)
set preamp_text = $&preamp

* reset noise through the integration gain
let capacitance = $tail_text * $window_text / (2 * $dv_text)
let gain = $gm_text * $window_text / capacitance
let reset = sqrt(2 * $kt_text / capacitance) / gain
set gain_text = $&gain
set reset_text = $&reset
set capacitance_text = $&capacitance

* latch frozen halfway through its integration
let amp_low = supply - $dv_text
let drain_mid = $drain_rest_text + 0.225
alter vhold_amp dc = $&amp_low
alter vhold_drain dc = $&drain_mid
alter rhold_dp = 10
alter rhold_dn = 10
ac lin 1 1k 1k
let drain_gain = abs(v(xdut.latch_p) - v(xdut.latch_n)) / abs(v(xdut.amp_p) - v(xdut.amp_n))
set drain_gain_text = $&drain_gain
noise v(xdut.latch_p, xdut.latch_n) vin dec 20 1k 1T 1
setplot noise4
* every device noise at the latch drains, so that the sum names no device and reads the
* extracted netlist too; the preamplifier devices add nothing measurable there
let own = onoise_spectrum^2
let f = real(frequency)
let x = pi * f * $latch_window_text
let weighted = own * (sin(x) / x)^2 / $drain_gain_text^2
let last = length(f) - 1
let before = last - 1
let upper = weighted[1,$&last]
let lower = weighted[0,$&before]
let step = f[1,$&last] - f[0,$&before]
let gate_var = mean((upper + lower) / 2 * step) * last
let latch = sqrt(gate_var) / $gain_text

let noise_mv = 1e3 * sqrt($preamp_text^2 + $reset_text^2 + latch^2)
let preamp_mv = 1e3 * $preamp_text
let reset_mv = 1e3 * $reset_text
let latch_mv = 1e3 * latch
let latch_gate_mv = 1e3 * sqrt(gate_var)
let window_ps = 1e12 * $window_text
let latch_window_ps = 1e12 * $latch_window_text
let drain_rest_mv = 1e3 * $drain_rest_text
let dv_mv = 1e3 * $dv_text
let tail_ua = 1e6 * $tail_text
let gm_us = 1e6 * $gm_text
let capacitance_ff = 1e15 * $capacitance_text
let preamp_gain = $gain_text
if $window_found = 1
  echo "window_ps = $&window_ps"
  echo "dv_mv = $&dv_mv"
  echo "tail_ua = $&tail_ua"
  echo "gm_us = $&gm_us"
  echo "capacitance_ff = $&capacitance_ff"
  echo "preamp_gain = $&preamp_gain"
  echo "latch_window_ps = $&latch_window_ps"
  echo "drain_rest_mv = $&drain_rest_mv"
  echo "latch_gate_mv = $&latch_gate_mv"
  echo "preamp_mv = $&preamp_mv"
  echo "reset_mv = $&reset_mv"
  echo "latch_mv = $&latch_mv"
  echo "noise_mv = $&noise_mv"
else
  echo "error: no integration window found"
end
.endc

.end
