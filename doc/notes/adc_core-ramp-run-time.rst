adc_core: the ramp bench outgrew its run limit on the extracted array
=====================================================================

The ramp bench simulates 50.5 us: calibration at enable with CAL_REPEATS = 1, then
16 conversions. On the schematic array in the first cut it took 20 to 32 minutes a
corner. Once the converter took the extracted array, it did not finish within 40
minutes at xtrtol 7, nor within 90 minutes at xtrtol 3 with KLU, in fresh-clone CI
runs that simulated every bench side by side on 8 cores. The function, function_corners
and power rows then have no figure.

The first 4 us of the ramp deck (0.5 us before EN, then calibration) were timed at
tt, one thread each, with up to seven runs sharing the machine:

============================================ ==========
Deck settings                                Minutes
============================================ ==========
schematic array, xtrtol 7, sparse solver     6.2
schematic array, xtrtol 3, KLU               6.6
extracted array, xtrtol 7, KLU               6.1
extracted array, xtrtol 7, sparse solver     8.3
extracted array, xtrtol 3, KLU               8.5
extracted array, xtrtol 3, sparse solver     10.7
extracted array, xtrtol 3, KLU, the first
cut's bootstrap_switch, cm_switch, dac_driver 8.3
============================================ ==========

The extracted array costs about 1.35 times the schematic one, xtrtol 3 about 1.35
times xtrtol 7, and KLU saves about a fifth. The sampler and driver changes cost
nothing measurable. The same deck run to 8 us (extracted array, xtrtol 7, sparse
solver) took 13.4 minutes, so calibration costs about 1.3 minutes a microsecond,
and the whole ramp about an hour a corner at these settings. At that cost the three
ramps alone take more than the 180 CPU-minutes that CI may use.

No fix is in place, and none of the settings above brings the ramp near the
plan's 15 minutes. The time steps and device evaluations were not counted. The item stands in ``signoff/pending`` as ci_cpu_time.
