Corners, crossings and mismatch
===============================

The sign-off run holds every row at the three corners of the locked limits: tt
(1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V,
85 C, resistors and capacitors low). Two sweeps outside CI go further. Both run on
the extracted array and the schematics of every other block, with the run folders
under ``build/``. The figures below come from runs made before M10 of each sampler
became a thick-oxide device (doc/notes/device-voltage-mend.rst) and before the
comparator's static preamplifier was replaced by the dynamic one (doc/comparator.rst),
and neither sweep has been run since. Both include signoff/converter.toml, so their
next runs will simulate the extracted comparator as well.

Crossings
---------

``make crossings`` runs the shortest bench of each block, through
``sweeps/crossings.toml``, at six crossings of process, temperature, passives and
the two supplies:

================== ======= ====== ====== ========= ====== ======
Crossing           Process VDDA   VCCD   Temp      Res    Cap
================== ======= ====== ====== ========= ====== ======
ss_cold_low        ss      1.62 V 1.62 V -20 C     typ    typ
ff_hot_low         ff      1.62 V 1.62 V 85 C      typ    typ
ss_passives_low    ss      1.62 V 1.62 V -20 C     low    low
ff_passives_high   ff      1.98 V 1.98 V 85 C      high   high
vccd_low_vdda_high tt      1.98 V 1.62 V 27 C      typ    typ
vccd_high_vdda_low tt      1.62 V 1.98 V 27 C      typ    typ
================== ======= ====== ====== ========= ====== ======

The comparator noise runs at -20 C and 85 C and the sleep bench at 85 C at each
crossing, as their rows ask. The first run of 2026-12-24 (``build/crossings``) was
made before the converter decks moved from xtrtol 7 to 3, to KLU, to a 5 ns step
cap and device bypass, and before the decap cell gained its damped units
(doc/notes/decap-supply-resonance.rst). Its wake and sleep benches therefore still
carry the decision error described in doc/notes/adc_core-wake-code-spread.rst:

================== ========= ======== ======== ======== ========= ========= ==========
Crossing           noise     settle   droop    HD3      device V  sleep     wake
                   (mV)      (LSB)    (LSB)    (dBc)    (V)       (uA)      (us)
================== ========= ======== ======== ======== ========= ========= ==========
ss_cold_low        0.208     0.0003   0.0088   -85.4    2.064     0.0007    1.198
ff_hot_low         0.206     0.0004   0.0105   -80.0    1.878     no value  1.198
ss_passives_low    0.235     0.0003   0.0052   -83.5    2.044     no value  1.198
ff_passives_high   0.184     0.0008   0.0121   -84.0    2.159     0.0028    1.198
vccd_low_vdda_high 0.204     0.0001   0.0058   -77.6    2.202     0.0024    5.198
vccd_high_vdda_low 0.210     0.0006   0.0108   -83.3    2.006     0.0010    1.198
Limit              0.6       0.25     0.25     -68      1.98      2         2
================== ========= ======== ======== ======== ========= ========= ==========

The noise column gives the worse of -20 C and 85 C. The comparator and its noise
bench hold no decap, so that column stands for the present design too.

The settle, sampling, sleep and wake benches ran again on 2026-12-25 with the damped
decap and the present decks (``signoff sim sweeps/crossings.toml settle sampling
sleep``, ``build/crossings2``, and ``signoff sim sweeps/crossings.toml wake``,
``build/crossings3``):

================== ======== ======== ======== ========= ========= ========
Crossing           settle   droop    HD3      device V  sleep     wake
                   (LSB)    (LSB)    (dBc)    (V)       (uA)      (us)
================== ======== ======== ======== ========= ========= ========
ss_cold_low        0.0010   0.0088   -85.0    2.017     0.0009    1.198
ff_hot_low         0.0003   0.0105   -80.6    1.847     0.0042    1.198
ss_passives_low    0.0009   0.0053   -84.7    1.996     0.0005    1.198
ff_passives_high   0.0010   0.0123   -84.3    2.152     0.0027    1.198
vccd_low_vdda_high 0.0009   0.0059   -77.2    2.182     0.0029    1.198
vccd_high_vdda_low 0.0003   0.0103   -83.8    2.029     0.0008    1.198
Limit              0.25     0.25     -68      1.98      2         2
================== ======== ======== ======== ========= ========= ========

Settling, droop, the third harmonic, the power-down current and the wake time hold
at every crossing, and each wake run held one code for all eight conversions (643
at four crossings, 644 at ff_hot_low and ss_passives_low). The misses are these:

- device_voltage is missed at five crossings, worst 2.18 V with VCCD at 1.62 V and
  VDDA at 1.98 V. The row is already open at ss and ff
  (doc/notes/bootstrap_switch-terminal-overstress.rst). The worst pair at each
  crossing is printed in the sampling run's log.
- In the first run, the wake bench with VCCD at 1.62 V and VDDA at 1.98 V gave 643,
  643, 643, 639, 643, 643, 643, 643, so the fourth code after EN was 4 codes off and
  the wake time read 5.2 us. At ff_hot_low the codes alternated between 643 and 644.
  Both crossings were run again with the converter decks at xtrtol 3 and KLU
  (``signoff sim sweeps/crossings.toml wake``, ``build/crossings_wake2``), and each
  then held one code (643 eight times and 644 eight times), with a wake time of
  1.198 us. The first result was the numerical decision error.
- In the first run the sleep bench gave no value at ff_hot_low and ss_passives_low,
  because ngspice had not finished after the 30-minute run limit. With the present
  decks each sleep run took about 1.5 minutes.

The droop, HD3 and device-voltage columns above come from the sampling deck at
reltol 1e-3. The deck now runs at 1e-4, which reads the third harmonic several dB
higher and the device voltage about 0.07 V higher at tt
(doc/notes/sampling-bench-tolerance.rst). The sampling bench ran again at the six
crossings at 1e-4 on 2026-12-25 (``signoff sim sweeps/crossings.toml sampling``,
``build/crossings4``):

================== ======== ======== =========
Crossing           droop    HD3      device V
                   (LSB)    (dBc)    (V)
================== ======== ======== =========
ss_cold_low        0.0089   -84.8    2.097
ff_hot_low         0.0105   -77.7    1.956
ss_passives_low    0.0055   -85.6    2.083
ff_passives_high   0.0121   -80.6    2.114
vccd_low_vdda_high 0.0056   -74.9    2.114
vccd_high_vdda_low 0.0113   -78.9    2.052
Limit              0.25     -68      1.98
================== ======== ======== =========

The droop and third harmonic hold at every crossing, and the device voltage is
missed at five of six, as at the three corners (``signoff/pending``).

Mismatch sweep
--------------

``make corners`` runs ramp, sleep and wake at tt, ss and ff, each with four
fixed-seed mismatch samples of the kit's models (comparator, switches, drivers and
both extracted arrays), through ``sweeps/corners.toml`` (rows function_mismatch,
powerdown_mismatch and wake_mismatch). The configuration includes the converter's
cells and benches but not the locked rows, so the nominal runs that CI makes are not
repeated. The run of 2026-12-25 (``build/corners``, started 03:52, five runs side by
side, ended 05:44) made all 36 runs on the extracted array and the schematics of
every other block:

====== ====== ========= ======== ========= ======== ===================================
Corner Sample Ramp fit  Power    Sleep     Wake     Wake codes
              (LSB)     (uW)     (uA)      (us)
====== ====== ========= ======== ========= ======== ===================================
tt     1      0.471     76.2     0.0006    1.198    642 eight times
tt     2      0.431     76.3     0.0013    1.198    643 eight times
tt     3      0.425     77.1     0.0014    1.198    643 eight times
tt     4      0.428     77.3     0.0013    1.198    644 eight times
ss     1      0.425     72.4     0.0011    1.198    642 eight times
ss     2      0.431     72.6     0.0008    1.198    643 eight times
ss     3      0.431     73.4     0.0003    1.198    643 eight times
ss     4      0.425     73.5     0.0009    1.198    644 eight times
ff     1      0.462     80.1     0.0042    1.198    642 eight times
ff     2      0.431     80.4     0.0037    1.198    643, then 644 seven times
ff     3      0.425     81.2     0.0036    1.198    643 eight times
ff     4      0.428     81.4     0.0038    1.198    644 eight times
Limit         1.0       225      2         2
====== ====== ========= ======== ========= ======== ===================================

Every run meets its row. The sleep current is taken at 85 C and the power row holds
only at tt, 1.8 V; it is listed at every corner for comparison. In every ramp the
controller stored whole weights of 31 units for all 31 elements (``weights.txt`` of
each run folder), with CAL_DONE at 33.75 us, and the 16 codes cross 465, 496 and 527
with the offset of the sample moving them by one or two codes (tt sample 1: 458 463
467 472 476 481 486 490 495 499 504 508 513 518 522 527). The wake codes follow the
sample's offset in the same way, and in ff sample 2 the first code sat one below the
settled one.

The ramps took about 43 minutes each, with five to seven simulations side by side. The comparator
offset, which mismatch sets alone, is also a row of the sign-off run
(comparator_offset, 16 samples at tt, doc/comparator.rst), and the model bench draws
four samples at each corner in CI (doc/model.rst).
