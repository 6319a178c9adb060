comparator input offset for the model, by a bisection of single strobes

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdda vdda 0 {vdd}
vvccd vccd 0 {vccd}
vpd pd 0 0

* bias current, off-chip source impedance
ibias 0 ibias 5u
rbias ibias 0 10meg
cbias ibias 0 1p

* one strobe at 5 ns: 50 ohm, 1 ns edge, then a kit buffer
vclock clock_src 0 pwl(0 0 5n 0 6n {vccd})
rclock clock_src clock_in 50
xclock clock_in 0 0 vccd vccd clk sky130_fd_sc_hd__clkbuf_4

* array top plates, 10.6 pF each behind 100 ohm, at the trial input from the operating point on
vtrial trial 0 0
ep drive_p 0 vol='vcm + v(trial)/2'
en drive_n 0 vol='vcm - v(trial)/2'
rp drive_p inp 100
rn drive_n inn 100
cp inp 0 10.6p
cn inn 0 10.6p

* controller inputs
coutp outp 0 5f
coutn outn 0 5f

xdut vdda 0 ibias pd clk inp inn outp outn comparator

* the sr latch has no preferred state at DC
.nodeset v(outp)=0 v(outn)={vdd}
.csparam supply={vdd}

.control
set num_threads=1
save v(outp)
let half = supply / 2
let low = -200e-3
let high = 200e-3
let step = 0
echo "# trial_v decision" > offset_trials.txt

* both ends first, then 16 halvings of the bracket to 6 uV; the ends lie well beyond the
* 18 mV that the calibration can take, so that the model reads any offset it must judge
while step < 18
  if step = 0
    let trial = low
  else
    if step = 1
      let trial = high
    else
      let trial = (low + high) / 2
    end
  end
  alter vtrial dc = $&trial
  tran 10p 20n
  let decision = v(outp)[length(v(outp)) - 1] gt half
  set decision_value = $&decision
  destroy
  setplot const
  echo "$&trial $decision_value" >> offset_trials.txt
  if step > 1
    if $decision_value = 1
      let high = trial
    else
      let low = trial
    end
  end
  let step = step + 1
end
.endc

.end
