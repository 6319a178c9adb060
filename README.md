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
                   [decap] on VREF and VDDA
```

## Results

Every figure below is from the schematics on transistors, simulated by the bench
named beside it in the sign-off run `make signoff` (`signoff run
signoff/rhinocal.toml`) of 2026-12-24, at the corners of the locked limits: tt
(1.8 V, 27 C), ss (1.62 V, -20 C) and ff (1.98 V, 85 C). No figure is from an
extracted layout yet, and none is from the model, which is not built yet.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function_tt, function_corners: ramp codes from their least-squares line | at most 1 LSB | 0.37 LSB | 0.49 LSB | 0.44 LSB | ramp |
| power at 1 MS/s | at most 225 uW | 53.4 uW | | | ramp |
| power-down current at 85 C | at most 2 uA | 0.0009 uA | 0.0006 uA | 0.0026 uA | sleep |
| wake to the first code within one code of settled | at most 2 us | 1.198 us | 1.198 us | 1.198 us | wake |
| comparator input noise, estimated from .noise, -20 C / 85 C | at most 0.6 mV | 0.218 / 0.276 mV | 0.203 / 0.256 mV | 0.240 / 0.306 mV | comparator_noise |
| calibration time at 16 MHz, CAL_REPEATS = 7 | at most 256 us | 231.25 us | | | logic (Icarus) |
| logic bench failures | 0 | 0 | | | logic (Icarus) |
| unknown outputs after reset | 0 | 0 | | | reset (Icarus) |

The rows of the model (DNL, missing codes, SNDR and the model's agreement with
the transistors) and of the controller's OpenROAD flow stand in `signoff/pending`
with every part not built yet. Offset is untrimmed: the ramp fit puts the code
at zero input -0.42 LSB from mid-scale (496) at tt. The LSB is 2.308 mV at tt.

The ramp bench simulates 50.5 us (532 calibration cycles with CAL_REPEATS = 1, then
16 conversions from code 459 to 529). In the fresh-clone `.ci/run` of 2026-12-24 that
made the table, it took 20 minutes at tt on one thread beside the ss and ff runs,
against the 15 minutes that the plan allows (listed in `signoff/pending`), and the
whole `.ci/run` took 23 minutes on 8 cores, 21 of them in the spec check. An earlier
fresh-clone run of the same benches took 32 minutes at tt and 39 minutes in all.

## Set-up

Two commands do all the set-up on a fresh clone of this repository, on a machine
with the SKY130 kit under `PDK_ROOT` and the tools listed below:

```
make typ      # the whole converter on transistors at typical: calibration, then 16 ramp conversions
make test     # netlists, the controller build, the Python tests and the logic benches
```

`make signoff` runs the project's sign-off, `signoff run signoff/rhinocal.toml`.
`signoff` is a required tool. Its last line decides: only `SIGNOFF PASS` is
signed off, and `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. `make pending` prints that list.

Other targets are `make corners` (ramp, sleep and wake benches at tt, ss and ff),
`make netlists` and `make rtl`. `make array`, `make model` and `make datasheet`
stand in `signoff/pending` and fail until they are built.

Tools used: xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with
NumPy and pytest, and `signoff`. `.ci/run` installs the Python packages and runs
`make all`, `make test` and `make signoff`.
