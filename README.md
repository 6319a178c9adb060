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

RESULTS_TABLE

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
