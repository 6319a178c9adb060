Design review
=============

The plan was reviewed before design work by reading and arithmetic, with short
Python models of the calibration and code arithmetic. A second reading of the plan
and the specification added cases 7 to 10. Each case below has the fix taken and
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
       within 1/16 of 31 in the mean of 24 calibrations, stored weights exactly 31). Model DNL on an ideal array: not built yet
       (``model``).
   * - 2
     - Fractional prefix sums shift neighbouring segments by different fractions.
       Elements of 31.1 units give P(4) = 124.4 and P(5) = 155.5, so code 155 is
       0.1 LSB wide.
     - high
     - Each weight is rounded to a whole unit before the prefix sums, so
       DOUT = P(k) + b is an integer.
     - Logic bench case 5, a slow ramp through a behavioural array with unequal
       elements (every code within one of the ideal quantiser).
       The dnl, missing_codes and sndr rows: not built yet (``model``).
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
     - Block bench ``benches/blocks/driver_settle.sp`` at ss and cold. The settle
       bench of the whole converter at ss and ff: not built yet (``settle_bench``).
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
       cycle after SAMPLE falls. A near-Nyquist transistor run:
       not built yet (``sampling_bench``).
   * - 8
     - Element errors within the layout limit of 0.1 unit can add up along the
       switching order. With T1 to T15 at 31.1 and T17 to T31 at 30.9 every weight
       rounds to 31 and calibration changes nothing. ``scripts/segment_bow.py`` gives
       an error of 0.52 LSB rms for a -1 dBFS sine (0.29 LSB with equal elements),
       so a converter with no other error falls from 60.7 to 55.5 dB.
     - high
     - The drawn array must also hold the running sum of element errors, from a
       straight line along the switching order, within 0.2 unit. The switching
       order is then chosen from the extracted weights.
     - Not built yet (``array_layout``): the rule stands in the array's description
       in ``doc/blocks.rst``.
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
     - The calibration_time row (logic bench). Model rows: not built yet
       (``model``).
