Design review
=============

The plan was reviewed before design work by reading and arithmetic, with short
Python models of the calibration and code arithmetic. A second reading of the plan
and the specification added cases 7 to 10, and a reading of the first whole
converter with its netlists and runs added cases 11 to 16, and a reading of the drawn
array, the model and the flow in the converter, with a fresh-clone CI run, added cases 17
to 20. Each case below has the fix taken and
the test or run that covers it. A case whose part is not built yet says so, and
stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Each 6-step search returns the half-unit step below the true value, so a
       mean reads 0.25 unit low. With an ideal array and a noisy comparator every
       weight came out 30.75 and every fourth segment boundary gave a code 2 LSB wide.
     - high
     - 0.25 unit is added to each mean.
     - Logic bench case 1, ideal array with 0.6 mV of comparator noise (raw weights
       within 1/16 of 31 in the mean of 24 calibrations, stored weights exactly 31). Logic bench
       case 8, the controller against the Python model decision by decision.
       ``tests/test_model.py``: an ideal array calibrates to exactly 31 with DNL 0.
   * - 2
     - Fractional prefix sums shift neighbouring segments by different fractions.
       Elements of 31.1 units give P(4) = 124.4 and P(5) = 155.5, so code 155 is
       0.1 LSB wide.
     - high
     - Each weight is rounded to a whole unit before the prefix sums, so
       DOUT = P(k) + b is an integer.
     - Logic bench case 5, a slow ramp through a behavioural array with unequal
       elements (every code within one of the ideal quantiser).
       The dnl, missing_codes and sndr rows of the model bench at tt, ss and ff with
       four mismatch samples each, and ``tests/test_model.py`` with elements of 31.1 units.
   * - 3
     - The search tops out at 31.5 units and a nominal element is 31, so an
       untrimmed offset above 0.5 unit clips one polarity and no longer cancels.
     - high
     - An 8-unit counterweight CE is measured first, and each element is measured
       as W(Tj) - W(CE), about 23 units, with 8 LSB (18 mV) of headroom either way.
     - Logic bench case 2 with +8 mV and -8 mV of offset (CAL_ERR low, raw weights
       within 1/16 in the mean of 32 calibrations).
   * - 4
     - Drivers, array and reference have only the low half cycle to settle after
       the controller moves the DAC on the falling edge.
     - medium
     - Settling to 0.25 LSB within 15 ns at ss, -20 C, 1.62 V is the driver's
       requirement.
     - Block bench ``benches/blocks/driver_settle.sp`` at ss and cold, and the
       settle_residue row of the whole core on the extracted array at every corner.
   * - 5
     - A burst shorter than the calibration ended with CAL_DONE high and weights
       measured on a dead comparator, and EN low in a conversion gave a wrong code
       with VALID.
     - high
     - EN low asserts PD with no clock edge and abandons the work without VALID.
       CAL_DONE rises only after a whole calibration, and a recalibration writes
       shadow weights.
     - Logic bench cases 3a to 3e and 7. The sleep bench stops EN and the clock in the middle
       of a conversion.
   * - 6
     - The ramp deck spent most of its time calibrating, because repeats return the
       same codes while devices are silent in transient.
     - medium
     - Transistor benches run CAL_REPEATS = 1.
     - CPU time of the ramp bench at tt, recorded in the README.
   * - 7
     - SAMPLE fell on the rising edge that strobes the first comparison. A
       near-Nyquist input moves 1.4 LSB/ns, so the comparator saw a later input than
       the array held, and kickback was sampled onto the array.
     - high
     - SAMPLE falls on the falling edge within cycle 5, half a cycle before the
       first strobe.
     - Logic bench monitor: the first strobe of every conversion comes exactly half a
       cycle after SAMPLE falls. The sampling_droop and sampling_hd3 rows of the
       sampling bench, -1 dBFS at 470.6 kHz, at every corner.
   * - 8
     - Element errors within the layout limit of 0.1 unit can add up along the
       switching order. With T1 to T15 at 31.1 and T17 to T31 at 30.9 every weight
       rounds to 31 and calibration changes nothing. ``scripts/segment_bow.py`` gives
       an error of 0.52 LSB rms for a -1 dBFS sine (0.29 LSB with equal elements),
       so a converter with no other error falls from 60.7 to 55.5 dB.
     - high
     - The drawn array must also hold the running sum of element errors, from a
       straight line along the switching order T1 to T31, within 0.2 unit.
     - The own row array_inl of ``signoff/cdac.toml`` on the extracted array at tt, ss
       and ff (0.043 LSB at tt, doc/array.rst).
   * - 9
     - Only PD acted without a clock, so a host that lowered EN and stopped CLK
       together left both synchroniser flip-flops at 1. When the clock returned, the
       controller went on with the interrupted calibration or conversion.
     - high
     - Both EN synchroniser flip-flops are cleared asynchronously while EN is low,
       and their low output restarts the sequencer and blocks VALID and weight
       writes.
     - Logic bench cases 4a and 4b, with the clock stopped for the whole EN-low time
       in a calibration and in a conversion.
   * - 10
     - With comparator noise at its limit, four repeats leave a weight error of
       0.12 unit rms, so an element at 31.1 units rounds to 32 in about 0.1% of
       calibrations, and about 3% of calibrations hold one wrong weight.
     - medium
     - CAL_REPEATS defaults to 7. A calibration then takes 3700 cycles (231 us).
       ``scripts/calibration_noise_mc.py`` (seed 7) gives 0.05% of calibrations
       with a wrong weight.
     - The calibration_time row (logic bench). The model rows, whose model
       calibrates with CAL_REPEATS = 7 and the simulated comparator noise.
   * - 11
     - comparator_noise added the latch as a fixed 2 mV divided by the
       preamplifier gain, taken from hand runs, so part of the figure did not come
       from a simulation at its corner and temperature.
     - medium
     - The bench takes the latch term from .noise of the latch at its integrating
       operating point, at each corner and temperature.
     - comparator_noise at every corner, -20 C and 85 C (doc/comparator.rst).
   * - 12
     - bootstrap_switch put 2.18 V across MS (gate to drain) at ff, 85 C, 1.98 V and
       up to 2.5 V across the cascode M10 at each turn-off, above the 1.98 V rating
       of 01v8 devices.
     - high
     - MS, M6 and M8 sit in an isolated p-well with the body on the boost
       capacitor's bottom plate, the boost is 0.8 VDDA, and cm_switch takes the same
       driver (doc/notes/bootstrap_switch-terminal-overstress.rst).
     - The own row device_voltage of the sampling bench at every corner. It is not
       met (2.04 V at tt with the sampling deck at reltol 1e-4, and more at ff from
       edge overshoot of the driver's logic nodes) and stands in ``signoff/pending``.
   * - 13
     - With silent devices and CAL_REPEATS = 1 each search is a plain floor to the
       half-unit grid, so which whole weight is stored depends on the offset to
       about 70 uV, and a model with noise off cannot predict it.
     - high
     - The ramp's bench wrapper records the stored weights, the agreement bench
       converts with them, and the model's own calibration is compared separately.
     - The agreement bench at tt in CI (locked row model_agreement). It prints
       code_error_max and the count of whole weights that the model's own
       calibration gets differently (doc/model.rst).
   * - 14
     - Mismatch ramps, extractions, model runs and fault reruns in CI would pass
       the CPU time that CI may use.
     - high
     - Mismatch sweeps of the whole converter run in ``make corners`` outside CI.
       CI keeps the short mismatch run (comparator_offset, 16 samples at tt). The
       array is extracted once, in about 2 CPU-seconds.
     - The CPU time of a fresh-clone ``.ci/run``, recorded in the README: 79.6
       CPU-minutes in 16.8 minutes on 8 cores (commit b028705, one tool a core,
       the agreement bench included). Earlier runs are in
       doc/notes/adc_core-ramp-run-time.rst.
   * - 15
     - A row bounding level errors against a line through the end levels let an
       element at 31.39 units, or 31.2 units on every element, pass.
     - medium
     - The locked row array_dnl bounds every step between adjacent levels after
       whole-unit weights, and the running sum is the own row array_inl.
     - array_dnl and array_inl on the extracted array at tt, ss and ff
       (``signoff/cdac.toml``, doc/array.rst).
   * - 16
     - The array's extraction holds only its wiring, while about 140 fF of the top
       plate's parasitic sits in the switches and the comparator, so a model taking
       C_P from the array alone has a gain 1.3% low.
     - medium
     - The model takes C_P from an .ac of the top plate with bootstrap_switch,
       cm_switch and comparator attached.
     - The model bench's top-plate deck at every corner and sample (C_P about
       304 fF at tt, of which the array's wiring is 161.5 fF, printed by the stretch
       row array_top_wiring).
   * - 17
     - Calibration had never corrected anything outside the logic bench's
       behavioural array. A kit-matched element lies within about 0.1 unit of 31,
       so every ramp, mismatch run and model sample stored 31 everywhere and
       linearity before and after calibration was the same. A slip shared by the
       RTL, the model and the behavioural bench would pass every test.
     - high
     - Element errors are put into the transistor converter on purpose, in a copy
       of the core that a bench patch gives added capacitance on three element
       lines of both sides, and the model is swept over element errors well
       beyond the kit's matching.
     - ``make calibration`` at tt on commit 7d66822: T15, T16 and T17 stored 32,
       33 and 31 as the model's own calibration gives (3 of 3), codes within 1 of
       the model, and the largest code step error 2.61 codes with nominal weights
       against 0.61 with the stored ones (doc/model.rst). The model bench's
       calibration range at every corner and sample, in the datasheet with its
       plot. The range run found that whole-weight rounding can leave an element
       within a quarter unit of a half-unit step on the far side
       (doc/notes/model-calibration-rounding.rst). No row is affected, and that
       note records it without a fix.
   * - 18
     - The device-voltage row scanned only bootstrap_switch and cm_switch. Each
       dac_driver's M3 holds VDDA from gate to drain, 1.98 V at ff before any
       overshoot, and the comparator was not scanned.
     - medium
     - ``rhinocal/stress.py`` scans every MOS device of the cells a bench names,
       each held to the rating of its family. The sampling bench scans the
       samplers, the tie and the comparator (device_voltage), the settle bench
       every device of adc_core (device_voltage_core). M10 became a
       g5v0d10v5 device, and the comparator's NAND stack nodes, preamplifier
       outputs and latch tail each got a MIM capacitor to VSSA.
     - device_voltage and device_voltage_core, with their thick-oxide rows, at
       tt, ss and ff in CI. Both are met at tt and ss, device_voltage_core
       for the settle bench's 8-element moves; at tt the 16-element move into
       the first calibration state goes beyond 1.98 V. Both stand in
       ``signoff/pending`` at ff after three recorded attempts
       (doc/notes/device-voltage-mend.rst).
   * - 19
     - signoff extracts the array once, at nominal, so array_top_wiring reads
       161.5 fF at every corner, and the ss and ff array rows and the model's C_P
       describe those corners only in part.
     - low
     - Stated in doc/array.rst, beside the array rows in the README, and in the
       datasheet. The effect is estimated at well under 0.1 LSB.
     - Documentation.
   * - 20
     - The locked row model_agreement was left outside CI to keep CI under a
       CPU budget, so one row of the specification was never judged by the
       sign-off.
     - high
     - CI's budget is 60 minutes on 8 cores and at most 200 CPU-minutes. The
       agreement bench runs in ``signoff/rhinocal.toml``, and the sign-off runs
       one tool a core.
     - model_agreement in the fresh-clone sign-off run, with its time in the
       README. The fresh-clone ``.ci/run`` of commit 1abe65a took 14.6 minutes and
       72.0 CPU-minutes on 8 cores, and model_agreement was met with 1 code; that
       of commit 43ae3b2 took 18.9 minutes and 90.3 CPU-minutes, with 0 codes.
