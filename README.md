# rhinocal-adc

rhinocal-adc is a 10-bit, 1 MS/s fully differential SAR ADC for SKY130 that
calibrates its own capacitor DAC at power-up. It serves the biosignal front end of
a wearable patch, which wakes the converter for short bursts and keeps it asleep
between them. The supply is 1.62 to 1.98 V, the temperature -20 to 85 C, the
reference 1.2 V and the full scale 2.4 Vpp differential at a 0.9 V common mode.

Each input is sampled on the top plates of a segmented MIM array by a
bootstrapped NMOS switch. The bottom plates are switched between VREF and VSSA by
inverters, and an lvt preamplifier ahead of a StrongARM latch resolves each
decision. At the first enable after reset the controller measures every
thermometer element against the binary sub-array, and every output code is the
sum of the measured weights.

```
 VINP -[bootstrap_switch]-+- TOPP -------------+
                          |                    |
                   [cdac P, 38 elements]  [comparator]-- COMP_OUT --+
                          |   ^                |                   |
                   76 x [dac_driver] <- DP/DN -+--------------[sar_controller]-- DOUT[9:0], VALID
                          |   v                |                   |           CAL_DONE, CAL_ERR
                   [cdac N, 38 elements]       |                   |
                          |                    |  SAMPLE, COMP_CLK, CM_EN, PD
 VINN -[bootstrap_switch]-+- TOPN -------------+
                   [cm_switch] ties TOPP, TOPN and VCM in calibration
                   [decap] on VREF, VDDA and VCCD
```

## Results

Every figure below comes from the sign-off run of a fresh clone of commit fd8794c on
2026-12-25 (`.ci/run`, started 11:24 on 8 cores, which runs `signoff run
signoff/cdac.toml`, then `signoff run signoff/rhinocal.toml`), at the corners of the
locked limits: tt (1.8 V, 27 C), ss (1.62 V, -20 C) and ff (1.98 V, 85 C). The
capacitor array of both sides is the extracted layout of one side (`make array`).
Every other block is simulated from its schematic. The View column says which, and
"model" marks the rows that the Python model judges from block runs at the same
corner with four mismatch samples (doc/model.rst). signoff's own table
(`spec/table.md`) marks the rows "on the schematic", since the configuration is of
kind models, although the array in those runs is the extracted netlist. The
datasheet, doc/datasheet.rst, is generated from the same run (`make datasheet`).

| Row | Limit | tt | ss | ff | View | Bench |
|---|---|---|---|---|---|---|
| function_tt, function_corners: ramp codes from their least-squares line | at most 1 LSB | 0.431 LSB | 0.471 LSB | 0.478 LSB | extracted array | ramp |
| power at 1 MS/s | at most 225 uW | 77.3 uW | | | extracted array | ramp |
| power-down current at 85 C | at most 2 uA | 0.0011 uA | 0.0008 uA | 0.0029 uA | extracted array | sleep |
| wake to the first code within one code of settled | at most 2 us | 1.198 us | 1.198 us | 1.198 us | extracted array | wake |
| comparator input noise, simulated preamplifier and latch, -20 C / 85 C | at most 0.6 mV | 0.150 / 0.207 mV | 0.136 / 0.187 mV | 0.168 / 0.233 mV | schematic | comparator_noise |
| DNL after calibration, worst of 4 samples | at most 0.5 LSB | 0.083 LSB | 0.065 LSB | 0.104 LSB | model, extracted array | model |
| missing codes after calibration, 4 samples | 0 | 0 | 0 | 0 | model, extracted array | model |
| SNDR after calibration, -1 dBFS near 500 kHz, worst of 4 samples (stretch 58 dB) | at least 56 dB | 60.13 dB | 60.45 dB | 60.05 dB | model, extracted array | model |
| comparator offset, sigma of 16 mismatch samples | at most 3 mV | 2.47 mV | | | schematic | comparator_offset |
| residue at the strobe after the 8-element move | at most 0.25 LSB | 0.0005 LSB | 0.0008 LSB | 0.0006 LSB | extracted array | settle |
| held differential moved before the first strobe, -1 dBFS near Nyquist | at most 0.25 LSB | 0.0098 LSB | 0.0097 LSB | 0.0039 LSB | extracted array | sampling |
| sampler's third harmonic, -1 dBFS near Nyquist | at most -68 dBc | -75.7 dBc | -84.0 dBc | -78.1 dBc | extracted array | sampling |
| largest voltage across a device of the samplers (not met) | at most 1.98 V | 2.045 V | 2.087 V | 2.112 V | extracted array | sampling |
| array_dnl: step between adjacent levels, whole-unit weights | at most 0.1 LSB | 0.0577 LSB | 0.0492 LSB | 0.0678 LSB | extracted | array (cdac) |
| array_inl: running sum of element errors | at most 0.2 LSB | 0.0428 LSB | 0.0365 LSB | 0.0503 LSB | extracted | array (cdac) |
| array_top_wiring: TOP to VSSA wiring, no limit | none | 161.5 fF | 161.5 fF | 161.5 fF | extracted | array (cdac) |
| calibration time at 16 MHz, CAL_REPEATS = 7 | at most 256 us | 231.25 us | | | logic | logic (Icarus) |
| logic bench failures, with the controller against the model | 0 | 0 | | | logic | logic (Icarus) |
| unknown outputs after reset | 0 | 0 | | | logic | reset (Icarus) |
| routing violations of the controller | 0 | 0 | | | controller layout | flow (OpenROAD) |
| worst slack at the slow / fast Liberty corner, 5% derate | at least 0 ns | 0.624 / 0.207 ns | | | controller layout | flow (OpenROAD) |
| model against the typical ramp, largest code difference | at most 1 code | 1 code | | | transistors and model | agreement, outside CI |

The ramp's 16 codes at tt are 459 464 468 473 477 482 487 491 496 500 505 510 514
519 523 528, crossing the major transitions at 465, 496 and 527, with CAL_DONE at
33.75 us, and the controller stored whole weights of 31 units for every element.
Every sample of the model also calibrated to 31 on every element, so its figures
before and after calibration are the same (doc/model.rst). The agreement row comes
from `make agreement` of 2026-12-25, run on the decks, model and controller build of
commit 79a959e before it was committed; the agreement bench gave the same 1 code in the
fresh-clone CI run of commit 74ad52e, which held it in CI but took 188.1 CPU-minutes,
so it runs outside CI and stands in `signoff/pending`. device_voltage is
missed at every corner since the sampling deck runs at reltol 1e-4
(doc/notes/sampling-bench-tolerance.rst) and stands there with its figures.

The comparator offset is untrimmed. Over 16 fixed-seed mismatch samples at tt its
mean is -1.51 mV and its sigma 2.47 mV (range -6.64 to +4.06 mV), against the
18 mV of headroom in the calibration.

The crossings of process, temperature, passives and the two supplies, and the
mismatch sweep of the whole converter (36 runs, all rows met), are in
doc/corners.rst. The drawn array is described in doc/array.rst, the model in
doc/model.rst and the controller's flow in doc/controller.rst.

### Run time

The last fresh-clone `.ci/run`, of commit baedf80 (which changes only documents and
comments after fd8794c; started 12:16 on 8 cores, HOME empty, alone on the machine,
timed by /usr/bin/time), exited 0 with cdac SIGNOFF PASS, rhinocal SIGNOFF OPEN and
every figure of the table above unchanged. It took 44.4 minutes on the clock and
136.6 CPU-minutes (user and system time of every process: 8105.0 s and 91.6 s),
within the 180 CPU-minutes that a 2-core machine allows for 120 minutes. Its three
ramps took 23 to 25 minutes each side by side, the wakes 3.4 to 4.1, and the three
planted faults 5.2 minutes on the clock. `make signoff` ran at most four tools at once
and the converter decks ran at xmu 0.4 (doc/notes/adc_core-ramp-run-time.rst). This
commit was not run on two cores; there the sign-off runs two tools at once, and
136.6 CPU-minutes take at least 68 minutes. The commit after it changes only this
file.

The run of fd8794c, which made the table, took 50.1 minutes and 162.2 CPU-minutes,
with ramps of 30 to 32 minutes, wakes of 5 to 6, sleeps of 1.5, the flow 14.1 minutes
on two threads, each of the 12 model runs under a minute, and the three planted
faults 4.9 minutes: the same work as baedf80, so the difference is the machine's.

With the agreement bench in CI, the same run of commit 74ad52e took 60.2 minutes and
188.1 CPU-minutes, over the limit, so that bench runs outside CI (`make agreement`).
Earlier fresh-clone runs, without the agreement bench, at xmu 0.5 and with every core
in use, took 36 to 41 minutes and 155.8 to 178.0 CPU-minutes (commits 79a959e to
329f3a0); one of 2026-12-25 with fewer benches (no model and no flow) took 191.7
CPU-minutes on 8 cores and, held to two cores by taskset, 95.1 minutes and 178.4
CPU-minutes. The time of an ngspice iteration on this machine varied by up to two
times between runs, and the ramp deck simulates 808 clock cycles at 2 to 4
CPU-seconds each on the extracted array (doc/notes/adc_core-ramp-run-time.rst), so
the margin is not fixed.

## Set-up

Two commands do all the set-up on a fresh clone of this repository, on a machine
with the SKY130 kit under `PDK_ROOT` and the tools listed below:

```
make typ      # the whole converter on transistors at typical: calibration, then 16 ramp conversions
make test     # netlists, the controller build, the Python tests and the logic benches
```

`make signoff` runs the project's sign-off, `signoff run signoff/cdac.toml` and then
`signoff run signoff/rhinocal.toml`.
`signoff` is a required tool. Its last line decides: only `SIGNOFF PASS` is
signed off, and `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. `make pending` prints that list.

Other targets are `make array` (the array's layout, build/array/cdac.gds), `make
model` (the model bench at tt, ss and ff with four mismatch samples each, printing
DNL, INL and SNDR before and after calibration and leaving the curves in each run
folder), `make agreement` (the ramp deck at tt against the model with noise off,
outside CI), `make datasheet` (doc/datasheet.rst and its plots from the last
sign-off run, which it starts if there is none), `make corners` (ramp, sleep and
wake at tt, ss and ff with four mismatch samples each, side by side on the cores),
`make crossings` (each block's shortest bench at six crossings of process,
temperature and supplies), `make netlists` and `make rtl`. `JOBS=N` sets the cores
of the sweeps, and `SIGNOFF_JOBS=N` the tools that `make signoff` runs at once (at most
four by default, since the converter decks slow each other down).

Tools used: xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and
KLayout (through `signoff`), OpenROAD with Yosys and OpenROAD-flow-scripts (under
`FLOW_HOME`), Python 3 with NumPy, pytest and Matplotlib (for the datasheet's
plots), and `signoff`. `scripts/plot_array.py` needs KLayout's Python module
(`$PYTHON_EXE`). The Makefile exports `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, which
gives ngspice transparent huge pages and changes no result. `.ci/run` installs the Python packages and runs `make all`, `make test` and `make signoff`.
