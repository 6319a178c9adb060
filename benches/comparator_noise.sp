comparator input-referred noise
* An estimate from .noise: ngspice has no periodic noise analysis, and its
* devices are silent in transient.
*
* Preamplifier: total noise at its outputs from 1 kHz to 10 GHz over the gain at
* 1 kHz. CLK is held low, so the latch loads the preamplifier as it does just
* before the strobe and the bias point has no positive feedback. With CLK high the
* latch nodes fall to ground at DC, its input pair sits in triode and the
* cross-coupled pair has a loop gain above one, which makes any gain through the
* latch meaningless.
*
* Latch: its input pair integrates for well under a nanosecond, which .noise
* cannot represent. Its noise at the latch gates, 4kT over the integral of gm dt
* from the clock edge to regeneration, came to at most 1.1 mV rms in transient runs
* at the corners. 2 mV is taken here and divided by the preamplifier gain.

.param vdd=1.8 vcm=0.9

vdda vdda 0 {vdd}
vpd pd 0 0
vclk clk 0 0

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

* the sr latch has no preferred state at DC
.nodeset v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
noise v(xdut.amp_p, xdut.amp_n) vin dec 20 1k 10G
let gain = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0]
let preamp = noise2.onoise_total / gain
let latch = 2e-3 / gain
let noise_mv = 1e3 * sqrt(preamp^2 + latch^2)
echo "noise_mv = $&noise_mv"
.endc

.end
