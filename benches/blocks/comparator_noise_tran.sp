comparator noise from seeded transient strobes
* Devices are silent in transient, so the preamplifier's noise is put back as a
* white voltage in series with INP. Its density is the white floor of the input-
* referred spectrum that benches/comparator_noise.sp takes at the frozen preamplifier
* (14.9 nV/rtHz at 100 MHz, tt, 1.8 V, 27 C), held in 20 ps steps of a trrandom
* source. trrandom repeats the same draws from run to run: neither set rndseed in
* .control nor an .option seed after the header's changed them. The differential
* input steps through nine levels, 30 strobes each, and
* rhinocal.noise_fit finds the offset and rms noise that best explain the decisions.
* The reset and latch terms of the .noise estimate are not in this run.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 vccd=1.8 vcm=0.9
.param density=14.9n step=20p
.param sigma='density / sqrt(2 * step)'
.param strobes=30
.param level=0.1m

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vpd pd 0 0

* bias current, off-chip source impedance
ibias 0 ibias 5u
rbias ibias 0 10meg
cbias ibias 0 1p

* clock: 50 ohm, 1 ns edges, then a kit buffer
vclock clock_src 0 pulse(0 {vccd} 31.25n 1n 1n 30.25n 62.5n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4

* nine input levels from -4 to +4 times level, each held for a block of strobes,
* changed 2.5 ns after a falling edge
.param block='62.5n * strobes'
vdiff diff 0 pwl(0 {-4 * level}
+ {1 * block + 65n} {-4 * level} {1 * block + 66n} {-3 * level}
+ {2 * block + 65n} {-3 * level} {2 * block + 66n} {-2 * level}
+ {3 * block + 65n} {-2 * level} {3 * block + 66n} {-1 * level}
+ {4 * block + 65n} {-1 * level} {4 * block + 66n} 0
+ {5 * block + 65n} 0 {5 * block + 66n} {1 * level}
+ {6 * block + 65n} {1 * level} {6 * block + 66n} {2 * level}
+ {7 * block + 65n} {2 * level} {7 * block + 66n} {3 * level}
+ {8 * block + 65n} {3 * level} {8 * block + 66n} {4 * level})

* array top plates, 10.6 pF each behind 100 ohm, noise at the INP pin
ep drive_p 0 vol='vcm + v(diff)/2'
en drive_n 0 vol='vcm - v(diff)/2'
rp drive_p plate_p 100
rn drive_n inn 100
cp plate_p 0 10.6p
cn inn 0 10.6p
vnoise inp plate_p dc 0 trrandom(2 {step} 0 {sigma} 0)

* controller inputs
coutp outp 0 5f
coutn outn 0 5f

xdut vdda 0 ibias pd clk inp inn outp outn comparator

.ic v(outp)=0 v(outn)={vdd}
.csparam supply={vdd}
.csparam strobe_count={strobes}
.csparam level_step={level}

.control
set num_threads=1
save v(outp) v(diff)
let stop_time = 62.5e-9 * (9 * strobe_count + 1) + 40e-9
tran 20p $&stop_time
let half = supply / 2
echo "# input_v decision" > noise_decisions.txt

* outp as the controller samples it, on each falling edge
let strobe = 0
while strobe < 9 * strobe_count
  let at_edge = 62.5e-9 * (strobe + 1)
  let sampled = -1
  let input = 0
  meas tran sampled find v(outp) at=$&at_edge
  meas tran input find v(diff) at=$&at_edge
  let decision = sampled gt half
  echo "$&input $&decision" >> noise_decisions.txt
  let strobe = strobe + 1
end
.endc

.end
