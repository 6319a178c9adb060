# rhinocal-adc

rhinocal-adc is a 10-bit, 1 MS/s fully differential SAR ADC for SKY130 that
calibrates its own capacitor DAC at power-up. It serves the biosignal front end of
a wearable patch, which wakes the converter for short bursts and keeps it asleep
between them. The supply is 1.62 to 1.98 V, the temperature -20 to 85 C, the
reference 1.2 V and the full scale 2.4 Vpp differential at a 0.9 V common mode.

Each input is sampled on the top plates of a segmented MIM array by a
bootstrapped NMOS switch. The bottom plates are switched between VREF and VSSA by
inverters. An lvt preamplifier that integrates the input difference and draws
current only during each decision drives a StrongARM latch. At the first enable after reset the controller measures every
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

Every figure below comes from the sign-off run of a fresh clone of commit 377c369 on
2026-12-26 (`.ci/run`, started 00:39 on 8 cores, which runs `signoff run
signoff/cdac.toml`, `signoff run signoff/comparator.toml`, then `signoff run
signoff/rhinocal.toml`; its values.csv files are the same as those of the run of
039845f), at the corners of the locked limits: tt (1.8 V, 27 C), ss
(1.62 V, -20 C) and ff (1.98 V, 85 C). In the converter benches the comparator is its
extracted layout (`make comparator`) and the capacitor array of both sides is the
extracted layout of one side (`make array`); every other block (samplers, tie, DAC
drivers, decoupling, kit buffers) is simulated from its schematic. The View column
says which, and "model" marks the rows that the Python model judges from block runs
at the same corner with four mismatch samples (doc/model.rst). signoff's own table
(`spec/table.md`) marks the rows "on the schematic", since the configuration is of
kind models, although the comparator and the array in those runs are extracted
netlists; the row texts of the locked limits also still say "(schematic)" and
"extracted array". The datasheet, doc/datasheet.rst, is generated from the same run
(`make datasheet`).

| Row | Limit | tt | ss | ff | View | Bench |
|---|---|---|---|---|---|---|
| function_tt, function_corners: ramp codes from their least-squares line | at most 1 LSB | 0.912 LSB | 0.481 LSB | 0.459 LSB | extracted comparator and array | ramp |
| power at 1 MS/s | at most 225 uW | 44.8 uW | | | extracted comparator and array | ramp |
| power-down current at 85 C | at most 2 uA | 0.0016 uA | 0.0011 uA | 0.0045 uA | extracted comparator and array | sleep |
| wake to the first code within one code of settled | at most 2 us | 1.198 us | 1.198 us | 1.198 us | extracted comparator and array | wake |
| comparator input noise, estimated from .noise, -20 C / 85 C | at most 0.6 mV | 0.162 / 0.270 mV | 0.149 / 0.246 mV | 0.182 / 0.303 mV | extracted comparator | comparator_noise |
| DNL after calibration, worst of 4 samples | at most 0.5 LSB | 0.097 LSB | 0.082 LSB | 0.132 LSB | model, extracted comparator and array | model |
| missing codes after calibration, 4 samples | 0 | 0 | 0 | 0 | model, extracted comparator and array | model |
| SNDR after calibration, -1 dBFS near 500 kHz, worst of 4 samples (stretch 58 dB) | at least 56 dB | 60.09 dB | 60.36 dB | 59.78 dB | model, extracted comparator and array | model |
| model against the typical ramp, largest code difference | at most 1 code | 1 code | | | transistors and model | agreement |
| comparator offset, sigma of 16 mismatch samples | at most 3 mV | 2.24 mV | | | extracted comparator | comparator_offset |
| residue at the strobe after the 8-element move | at most 0.25 LSB | 0.0051 LSB | 0.0065 LSB | 0.0016 LSB | extracted comparator and array | settle |
| held differential moved before the first strobe, -1 dBFS near Nyquist | at most 0.25 LSB | 0.0016 LSB | 0.0011 LSB | 0.0030 LSB | extracted comparator and array | sampling |
| sampler's third harmonic, -1 dBFS near Nyquist | at most -68 dBc | -74.2 dBc | -79.9 dBc | -77.0 dBc | extracted comparator and array | sampling |
| device_voltage: largest voltage across a 1.8 V device of the samplers, the tie and the comparator (not met at ff) | at most 1.98 V | 1.935 V | 1.808 V | 2.112 V | extracted comparator and array | sampling |
| device_voltage_core: the same over every 1.8 V device of adc_core, for the settle bench's 8-element moves (not met at ff; at tt the 16-element move into the first calibration state also goes beyond 1.98 V) | at most 1.98 V | 1.937 V | 1.777 V | 2.124 V | extracted comparator and array | settle |
| device_voltage_thick, device_voltage_core_thick: the g5v0d10v5 devices (M10 of each sampler) | at most 5 V | 2.176 / 1.895 V | 2.293 / 2.015 V | 2.028 / 2.023 V | extracted comparator and array | sampling / settle |
| array_dnl: step between adjacent levels, whole-unit weights | at most 0.1 LSB | 0.0577 LSB | 0.0492 LSB | 0.0678 LSB | extracted, wiring at nominal | array (cdac) |
| array_inl: running sum of element errors | at most 0.2 LSB | 0.0428 LSB | 0.0365 LSB | 0.0503 LSB | extracted, wiring at nominal | array (cdac) |
| array_top_wiring: TOP to VSSA wiring, no limit | none | 161.5 fF | 161.5 fF | 161.5 fF | extracted, wiring at nominal | array (cdac) |
| comparator_noise on the drawn comparator alone, -20 C / 85 C | at most 0.6 mV | 0.162 / 0.271 mV | 0.149 / 0.246 mV | 0.182 / 0.303 mV | extracted comparator | comparator_noise (comparator) |
| comparator offset on the drawn comparator, sigma of 16 samples / without mismatch | at most 3 mV / none | 2.24 / -0.137 mV | | | extracted comparator | comparator_offset (comparator) |
| calibration time at 16 MHz, CAL_REPEATS = 7 | at most 256 us | 231.25 us | | | logic | logic (Icarus) |
| logic bench failures, with the controller against the model | 0 | 0 | | | logic | logic (Icarus) |
| unknown outputs after reset | 0 | 0 | | | logic | reset (Icarus) |
| routing violations of the controller | 0 | 0 | | | controller layout | flow (OpenROAD) |
| worst setup or hold slack at the slow / fast Liberty corner, 5% derate | at least 0 ns | 0.624 / 0.207 ns | | | controller layout | flow (OpenROAD) |

Figures of merit at 1 MS/s, from the power row at tt (transistors, extracted comparator
and array) and the model's worst SNDR after calibration, 59.78 dB at ff (model on block
runs of the extracted comparator and array), both of the run above: Walden
P / (2^ENOB f_s) = 56.3 fJ per conversion step (ENOB 9.64 bits) and Schreier
SNDR + 10 log10(f_s / 2P) = 160.3 dB (`rhinocal/merit.py`, printed in the datasheet).

The ramp's 16 codes at tt are 459 464 469 473 478 482 487 491 496 500 505 510 514
519 523 529, crossing the major transitions at 465, 496 and 527. The controller read
two elements, the 17th and 18th, at 31.5 units and stored 32 for them, 31 for every other
element; the model with noise off stored 31 everywhere and gave the same codes but one
(501 for 500). That is the whole-weight rounding of
doc/notes/model-calibration-rounding.rst, and it sets the fit error of 0.91 LSB at tt;
at ss and ff every element stored 31. Every sample of the model also calibrated to 31
on every element, so its figures before and after calibration are the same
(doc/model.rst).

The comparator's preamplifier integrates the input difference onto its own outputs
while CLK is high and stops as soon as the latch has decided, so the converter's power
fell from 77.4 uW with the former static preamplifier to 44.8 uW with the extracted
comparator, of which 9 uW is the 5 uA bias current that the bench supplies at VDDA and
31.7 uW the reference (doc/comparator.rst). The extracted comparator resolves a
0.5 LSB input within 8.0 ns at ss, -20 C, 1.62 V (comparator_tran, 2026-12-25).

The comparator is drawn (`make comparator`, doc/comparator.rst) and meets its own
rows on its extraction, with DRC, LVS, extraction and a planted layout fault passing
(SIGNOFF PASS), and every converter bench runs on its extraction. The first such run
found the outputs OUTP and OUTN rising 0.2 V above VDDA, 1.3 uW more power than the
schematic and a resolve time of 11.1 ns at ss. A VDDA line between the output lines,
smaller switching gates, an earlier-firing latch and a 25 uA tail mended them
(doc/notes/comparator-extracted-in-converter.rst,
doc/notes/comparator-power-extracted.rst).

signoff extracts the array once, at nominal. At ss and ff only the MIM units follow
the corner through their model, and the wiring's capacitance (array_top_wiring, and
the wiring part of each line and of the model's C_P) is the nominal one. The wiring
is about a fifth of each element's weight, and its effect over the corners is
estimated at well under 0.1 LSB (doc/array.rst).

device_voltage and device_voltage_core stand in `signoff/pending` at ff after three
recorded attempts. There VDDA sits at the 1.98 V bound itself, and the bench's 2 nH
lead lifts it to 1.981 V, so every node that leaves a rail at a switching edge puts a
device beyond the bound (doc/notes/device-voltage-mend.rst,
doc/notes/comparator-dynamic-device-voltage.rst). M10 of each sampler, whose drain to
source passed 1.98 V at turn-off at tt and ss, is a thick-oxide g5v0d10v5 device
held to its own 5 V rating.

The comparator offset is untrimmed. Over 16 fixed-seed mismatch samples at tt its
sigma is 2.24 mV on the extraction (2.60 mV on the schematic), against the 18 mV of
headroom in the calibration.

### Calibration of element errors

`make calibration` (outside CI) runs the agreement bench on a copy of the core whose
bench patch adds capacitance from the lines of T15, T16 and T17 to their top plates on
both sides, 1.27, 2.27 and 0.25 units. Its run at tt on commit 7d66822 (2026-12-25,
schematic with the extracted array, with the former static preamplifier; it has not
been run since the comparator's power cut) gave:

| Figure | Limit | Value |
|---|---|---|
| stored_weights_expected: perturbed elements storing the whole weight of the model's calibration | exactly 3 | 3 (T15 32, T16 33, T17 31; every other element 31) |
| code_error_max against the model with noise off | at most 1 code | 1 code |
| largest code step error, read with nominal weights of 31 / with the stored weights | none | 2.61 / 0.61 codes |

The model bench also calibrates every run's blocks with element errors of 0.07 to
2 units rms and a 1.5-unit gradient across T1 to T31. In the sign-off run above the
dnl, missing_codes and sndr rows are met after calibration up to 0.07 unit rms in three
of the 12 runs, 0.25 unit rms in five and 0.5 unit rms in four. The whole-weight
rounding of the calibration limits it: an element read within about a quarter unit of
a half-unit step can be stored on the far side, and beyond 32 units an element is
wider than the binary sub-array, so codes go missing whatever the calibration reads
(doc/model.rst, doc/datasheet.rst, doc/notes/model-calibration-rounding.rst).

The crossings of process, temperature, passives and the two supplies, and the
mismatch sweep of the whole converter, are in doc/corners.rst, from runs made before
the changes of the samplers and the comparator for device voltages and power. The drawn array
is described in doc/array.rst, the model in doc/model.rst and the controller's flow
in doc/controller.rst.

### Run time

The fresh-clone `.ci/run` of commit a222299 (8 cores, HOME empty, timed by
/usr/bin/time) took 20.4 minutes and 99.8 CPU-minutes, within CI's budget of 60 minutes
and 200 CPU-minutes; earlier runs are in doc/notes/adc_core-ramp-run-time.rst.

## Set-up

Two commands do all the set-up on a fresh clone of this repository, on a machine
with the SKY130 kit under `PDK_ROOT` and the tools listed below:

```
make typ      # the whole converter on transistors at typical: calibration, then 16 ramp conversions
make test     # netlists, the controller build, the Python tests and the logic benches
```

`make signoff` runs the project's sign-off, `signoff run signoff/cdac.toml`, `signoff run
signoff/comparator.toml` and then `signoff run signoff/rhinocal.toml`.
`signoff` is a required tool. Its last line decides: only `SIGNOFF PASS` is
signed off, and `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. `make pending` prints that list.

Other targets are `make array` (the array's layout, build/array/cdac.gds), `make
comparator` (the comparator's layout, build/comparator/comparator.gds), `make
model` (the model bench at tt, ss and ff with four mismatch samples each, printing
DNL, INL and SNDR before and after calibration, and the calibration range over
element errors, and leaving the curves in each run
folder), `make agreement` (the ramp deck at tt against the model with noise off,
in CI too), `make calibration` (the same bench on a core copy with element errors,
outside CI), `make datasheet` (doc/datasheet.rst and its plots from the last
sign-off run, which it starts if there is none), `make corners` (ramp, sleep and
wake at tt, ss and ff with four mismatch samples each, side by side on the cores),
`make crossings` (each block's shortest bench at six crossings of process,
temperature and supplies), `make netlists` and `make rtl`. `JOBS=N` sets the cores
of the sweeps, and `SIGNOFF_JOBS=N` the tools that `make signoff` runs at once (one a core by
default).

Tools used: xschem, ngspice 45 with d_cosim, Icarus Verilog 13, Magic, netgen and
KLayout (through `signoff`), OpenROAD with Yosys and OpenROAD-flow-scripts (under
`FLOW_HOME`), Python 3 with NumPy, pytest and Matplotlib (for the datasheet's
plots), and `signoff`. `scripts/plot_array.py` and `scripts/plot_comparator.py` need KLayout's Python module
(`$PYTHON_EXE`). The Makefile exports `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, which
gives ngspice transparent huge pages and changes no result. `.ci/run` installs the Python packages and runs `make all`, `make test` and `make signoff`.
