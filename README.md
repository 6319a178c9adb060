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

Every figure below comes from the sign-off run of a fresh clone of 2026-12-25
(`.ci/run`, started 00:09 on 8 cores, which runs `signoff run signoff/cdac.toml`,
then `signoff run signoff/rhinocal.toml`), at the corners of the locked limits: tt
(1.8 V, 27 C), ss (1.62 V, -20 C) and ff (1.98 V, 85 C). The capacitor array of both
sides is the extracted layout of one side (`make array`). Every other block is
simulated from its schematic. The View column says which. signoff's own table
(`spec/table.md`) marks these rows "on the schematic", since the configuration is of
kind models, although the array in those runs is the extracted netlist. No figure
comes from the model, which is not built yet.

| Row | Limit | tt | ss | ff | View | Bench |
|---|---|---|---|---|---|---|
| function_tt, function_corners: ramp codes from their least-squares line | at most 1 LSB | 0.431 LSB | 0.471 LSB | 0.474 LSB | extracted array | ramp |
| power at 1 MS/s | at most 225 uW | 77.1 uW | | | extracted array | ramp |
| power-down current at 85 C | at most 2 uA | 0.0013 uA | 0.0009 uA | 0.0026 uA | extracted array | sleep |
| wake to the first code within one code of settled | at most 2 us | 1.198 us | 1.198 us | 1.198 us | extracted array | wake |
| comparator input noise, simulated preamplifier and latch, -20 C / 85 C | at most 0.6 mV | 0.150 / 0.207 mV | 0.136 / 0.187 mV | 0.168 / 0.233 mV | schematic | comparator_noise |
| comparator offset, sigma of 16 mismatch samples | at most 3 mV | 2.47 mV | | | schematic | comparator_offset |
| residue at the strobe after the 8-element move | at most 0.25 LSB | 0.0005 LSB | 0.0008 LSB | 0.0006 LSB | extracted array | settle |
| held differential moved before the first strobe, -1 dBFS near Nyquist | at most 0.25 LSB | 0.0096 LSB | 0.0097 LSB | 0.0043 LSB | extracted array | sampling |
| sampler's third harmonic, -1 dBFS near Nyquist | at most -68 dBc | -82.6 dBc | -84.5 dBc | -76.0 dBc | extracted array | sampling |
| largest voltage across a device of the samplers (not met at ss and ff) | at most 1.98 V | 1.976 V | 2.034 V | 2.154 V | extracted array | sampling |
| array_dnl: step between adjacent levels, whole-unit weights | at most 0.1 LSB | 0.0577 LSB | 0.0492 LSB | 0.0678 LSB | extracted | array (cdac) |
| array_inl: running sum of element errors | at most 0.2 LSB | 0.0428 LSB | 0.0365 LSB | 0.0503 LSB | extracted | array (cdac) |
| array_top_wiring: TOP to VSSA wiring, no limit | none | 161.5 fF | 161.5 fF | 161.5 fF | extracted | array (cdac) |
| calibration time at 16 MHz, CAL_REPEATS = 7 | at most 256 us | 231.25 us | | | logic | logic (Icarus) |
| logic bench failures | 0 | 0 | | | logic | logic (Icarus) |
| unknown outputs after reset | 0 | 0 | | | logic | reset (Icarus) |

The ramp's 16 codes at tt are 459 464 468 473 477 482 487 491 496 500 505 510 514
519 523 528, crossing the major transitions at 465, 496 and 527, with CAL_DONE at
33.75 us. The rows of the model (DNL, missing codes, SNDR and the model's agreement
with the transistors) and of the controller's OpenROAD flow stand in
`signoff/pending` with every part not built yet. device_voltage is met at tt but not
at ss and ff, and stands there with its figures
(doc/notes/bootstrap_switch-terminal-overstress.rst).

The comparator offset is untrimmed. Over 16 fixed-seed mismatch samples at tt its
mean is -1.51 mV and its sigma 2.47 mV (range -6.64 to +4.06 mV), against the
18 mV of headroom in the calibration.

The crossings of process, temperature, passives and the two supplies, and the
state of the mismatch sweep of the whole converter, are in doc/corners.rst. The
drawn array is described in doc/array.rst.

### Run time

The fresh-clone `.ci/run` of 2026-12-25 on 8 cores (the run above, HOME empty,
timed by /usr/bin/time) took 50.7 minutes on the clock and 191.7 CPU-minutes (user
and system time of every process). Its three ramps took 42 to 46 minutes each, the
three wakes 9 to 11, the sleeps about 3, settle and sampling under 2 a run, and the
two planted faults under 2 minutes. The same commit run from a fresh clone held to
two cores (`taskset -c 0,1`, so signoff ran two benches at a time) took 95.1 minutes on
the clock and 178.4 CPU-minutes, with the same verdicts. Its ramps took 43 to 47
minutes each. For about 30 minutes of that run, reruns of the crossing benches
(doc/corners.rst) shared the machine on three other cores.

On 8 cores CI is therefore over the plan's 45 minutes and 150 CPU-minutes, and over
180 CPU-minutes, because runs side by side slow each other down. On two cores it
finished within 120 minutes, but at 178.4 CPU-minutes it leaves no room for the
model and the flow. This stands in `signoff/pending` as ci_cpu_time. The ramp deck
no longer stalls on the supply ring (doc/notes/decap-supply-resonance.rst,
doc/notes/adc_core-ramp-run-time.rst), but it simulates 808 clock cycles at about 3
seconds each. In the first cut, on the
schematic array, a ramp took 20 to 32 minutes a corner.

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
corners` (ramp, sleep and wake at tt, ss and ff with four mismatch samples each,
side by side on the cores), `make crossings` (each block's shortest bench at six
crossings of process, temperature and supplies), `make netlists` and `make rtl`.
`make model` and `make datasheet` stand in `signoff/pending` and fail until they
are built. `JOBS=N` sets the cores of the two sweeps.

Tools used: xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and
KLayout (through `signoff`), Python 3 with NumPy and pytest, and `signoff`.
`scripts/plot_array.py` needs KLayout's Python module (`$PYTHON_EXE`). `.ci/run`
installs the Python packages and runs `make all`, `make test` and `make signoff`.
