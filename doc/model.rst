Model
=====

The Python model (``rhinocal/model.py``) judges the rows that a transistor run cannot
reach: DNL, missing codes and SNDR after calibration, over corners and mismatch. It
holds both arrays as the capacitance of each of their 38 lines to the top plate plus
the top-plate parasitic C_P, a sampler with gain, a compressive third-order term and
kT/C on each side's total capacitance, and a comparator with offset and Gaussian
noise. The differential top-plate voltage of every trial follows from charge
conservation, so a line's real capacitance, C_P and the offset act as they do on
the transistors. Calibration and conversion follow ``rtl/sar_controller.sv`` decision
by decision, in the controller's integer arithmetic, with CAL_REPEATS = 7.

Block runs
----------

The model bench (``rhinocal/model_bench.py``, a command bench of
``signoff/rhinocal.toml``) simulates its blocks at the corner and mismatch sample
through signoff's header and cells, and writes them into ``blocks.json``:

==================== =================================================================
Figure               Deck in ``benches/model/``
==================== =================================================================
line capacitances    top_plates.sp: both extracted arrays, .ac, each line held at AC
                     ground, so each side carries its own mismatch draw
C_P                  top_plates.sp: the same .ac with both samplers in hold, the open
                     cm_switch and the comparator on the plates at VCM, less the lines
comparator offset    offset.sp: the transient search of the comparator_offset bench
comparator noise     noise.sp: the .noise estimate of the comparator_noise bench
sampler              sampling.sp: a short form of the sampling bench, 9 conversions of
                     a -1 dBFS sine at 444.4 kHz at reltol 1e-4, giving the gain and
                     the third harmonic of the held samples
==================== =================================================================

The gain is measured on the fundamental, which the third-order term also compresses,
so the model divides that compression out before it applies the term. The short
sampler deck reads the gain within 6e-5 and the third harmonic within 0.5 dB of the
full sampling deck at tt. One run of the bench took about 15 seconds in the
fresh-clone CI run of commit 1abe65a, 6.5 to 7 of them in the sampler deck.

DNL and missing codes come from a code histogram of a slow ramp with 1024 hits a code,
judged over codes 1 to P(31) + 30 (``rhinocal/linearity.py``). SNDR comes from a
coherent sine of 2039 cycles in 4096 conversions (497.8 kHz) at -1 dBFS without a
window (``rhinocal/spectrum.py``). Before calibration means the nominal whole weights
of 31 units.

Results
-------

``make model`` on 2026-12-25 (``build/model``, extracted array, four mismatch samples
at each corner, every other block from its schematic), worst over the samples:

====== ========== ========== ========== ========== ======= ======== ========
Corner DNL before DNL after  INL before INL after  Missing SNDR     Offset
       (LSB)      (LSB)      (LSB)      (LSB)      codes   (dB)     (mV)
====== ========== ========== ========== ========== ======= ======== ========
tt     0.083      0.083      0.237      0.237      0       60.13    6.65
ss     0.065      0.065      0.114      0.114      0       60.45    6.14
ff     0.104      0.104      0.228      0.228      0       60.05    7.77
====== ========== ========== ========== ========== ======= ======== ========

Every sample calibrated to whole weights of exactly 31 on all 31 elements, so the
figures before and after calibration are the same. The drawn array holds every
element within 0.1 unit of 31 (array_dnl), and the kit's MIM matching adds about
0.07 unit rms to a 31-unit element, so no element comes near the half unit at which
its whole weight would change. The calibration is what holds the converter to these
figures when an element does move, as the logic bench's spread and stepped arrays
show. The LSB is 2.338 to 2.349 mV and C_P 290 to 316 fF over the corners.

Calibration range
-----------------

Every run of the model bench also calibrates its own blocks with errors added to the
elements T1 to T31 (``rhinocal/calibration_range.py``) and converts the same ramp and
sine as the model. An error is counted in units of its own side, the binary
sub-array's capacitance over 31, and is added on top of the line capacitances that the
block runs measured. The random cases scale one fixed draw (seed 2026) for each side
to 0.07 (the kit's matching), 0.25, 0.5, 1 and 2 units rms, so they differ in size
alone. The gradient runs from -0.75 unit on T1 to +0.75 unit on T31 on both sides.
A gradient across the die cancels within each element under the common-centroid
placement, so this case stands for an error that follows the switching order.

The bench writes ``calibration_range.txt`` into its run folder, with one line a case:

========================= ===========================================================
Column                    Content
========================= ===========================================================
largest_element_units     largest element step, in binary units of both sides
reading_error_units       largest difference between an element's stored reading
                          (1/16 unit) and its step
weight_min, weight_max    stored whole weights
dnl_before_lsb to         peak DNL, peak INL, missing codes and SNDR, before and after
sndr_after_db             calibration
========================= ===========================================================

It prints ``calibration_range_units``, the largest random size up to which every
random case meets the dnl, missing_codes and sndr rows after calibration, with the
limits read from ``signoff/rhinocal.limits.toml``. The figure is 0 when the smallest
size misses. The gradient is reported but does not count in it, and no row judges
the figure.

``signoff sim signoff/rhinocal.toml model --corner tt --samples 0`` on 2026-12-25
(``build/range_tt``, model on block runs at tt, extracted array, no mismatch
samples) gave the following, plotted in ``doc/calibration_range.png``:

============ ======= ======= ====== ===== ====== ===== ======= ====== =====
Case         Largest Stored  DNL    DNL   INL    INL   Missing SNDR   SNDR
             element weights before after before after after   before after
============ ======= ======= ====== ===== ====== ===== ======= ====== =====
0.07 rms     31.09   31      0.112  0.112 0.197  0.197 0       60.25  60.25
0.25 rms     31.37   31      0.365  0.365 0.637  0.637 0       59.32  59.32
0.5 rms      31.75   30-32   0.742  0.463 1.399  1.178 0       56.89  57.16
1 rms        32.52   30-33   1.513  1.000 2.947  1.059 2       52.31  57.05
2 rms        34.06   29-34   3.009  2.061 6.002  2.130 8       46.65  56.60
gradient 1.5 31.74   30-32   0.763  0.461 6.032  2.197 0       44.63  52.37
============ ======= ======= ====== ===== ====== ===== ======= ====== =====

DNL and INL are in LSB and SNDR in dB. The figures after calibration meet the three
rows up to 0.5 unit rms in this run. The same bench at tt, ss and ff with four
mismatch samples each (``signoff sim signoff/rhinocal.toml model --corner tt,ss,ff
-j 2``, 2026-12-25, ``build/range_corners``) gave a calibration range of 0.07 to 0.5
unit rms at tt and 0.25 to 0.5 unit rms at ss and ff. Over those 12 runs:

* Up to 0.25 unit rms every element stores 31 in 11 runs, and the figures are those of
  the nominal weights. In tt sample 3 an element of 31.38 units stores 32, and peak DNL
  rises from 0.39 to 0.62 LSB (doc/notes/model-calibration-rounding.rst).
* At 0.5 unit rms calibration lowers peak DNL from 0.74 to 0.77 LSB to 0.46 to 0.62 LSB,
  within the dnl row in 5 of the 12 runs. In ss sample 2 it raises INL from 1.49 to
  2.24 LSB and lowers SNDR from 56.7 to 54.5 dB.
* At 1 and 2 units rms calibration holds SNDR at 53.9 to 58.1 dB against 46.5 to
  52.3 dB before, but the largest elements store 33 and 34 and leave 1 to 8 codes
  missing. An element above 32 units is wider than the 32 codes of the binary
  sub-array, so its last code is wide or, once it stores 33, a code is missing,
  whatever the calibration reads.
* The gradient stores 30 to 32 and keeps SNDR at 50.3 to 53.1 dB after calibration, from
  44.6 dB before. The residuals of the whole-unit weights add up along the switching
  order to 1.6 to 2.4 LSB of INL.

The calibration reads every element to within 0.24 unit in these runs. They were made
before the comparator gained its charge-cancelling devices (doc/notes/device-voltage-mend.rst),
which moved its offset in every sample. In the fresh-clone CI run of commit 1abe65a the
12 runs of the model bench gave a calibration range of 0.25 unit rms in five runs and
0.5 unit rms in seven. In the fresh-clone CI runs of commits 43ae3b2 and b028705, with the
dynamic preamplifier, they gave 0.07 unit rms in six runs, 0.25 in five and 0.5 in one,
and the datasheet's table and plot come from the run of b028705. The cases add
about 2.2 s (2.7 CPU-seconds) to a run of the bench. The run at tt without mismatch
samples took 15.8 s before they were added and 15.3 s after, which lies within the
spread between repeated runs.

Agreement with the transistors
------------------------------

The agreement bench (``agreement`` in ``signoff/rhinocal.toml``, or ``make agreement``
alone) runs the ramp deck at tt through the
controller build that records the weights it stores (``tb/adc_ctl_record.sv``),
simulates the model's blocks at the same corner, and converts the 16 sampled inputs
with the recorded weights and the model's noise off. The run of 2026-12-25
(``build/agreement``, extracted array) gave:

================= ======================================================================
Transistor codes  459 464 468 473 477 482 487 491 496 500 505 510 514 519 523 528
Model codes       459 464 468 473 478 482 487 491 496 501 505 510 514 519 524 528
================= ======================================================================

code_error_max is 1 code, at the row's limit. The three codes that differ all read
one higher in the model, which points to about a third of an LSB of gain or offset
between the two rather than a wrong weight. The transistors stored 31 units for
every element, and the model's own calibration with CAL_REPEATS = 1 and noise off
gives the same 31 weights, so no whole weight differs.

The bench takes about as long as the ramp bench and runs in CI beside the three ramps
(doc/notes/adc_core-ramp-run-time.rst, "The agreement bench in CI"). In the
fresh-clone CI run of commit 1abe65a it took 10.2 minutes, started 1.8 minutes after
the ramps, and gave the same codes, weights and code_error_max of 1, as did the run of
commit 74ad52e.

In the fresh-clone CI runs of commits 43ae3b2 and b028705, with the dynamic
preamplifier, the ramp gave 459 464 469 473 478 482 487 491 496 500 505 510 514 519 523 528, the model with
noise off gave the same 16 codes (code_error_max 0), and every element stored 31.

In the fresh-clone CI run of commit 039845f, with the converter on the extracted
comparator, the transistors read the 17th and 18th elements at 31.5 units and stored
32 for them, where the model stored 31 (weights_differing 2, of them unexcused 1).
The ramp gave 459 464 469 473 478 482 487 491 496 500 505 510 514 519 523 529 and the
model 501 for the tenth code, so code_error_max was 1, at the row's limit. The
readings lie within a quarter unit of the rounding step, as in
doc/notes/model-calibration-rounding.rst.

Calibration of element errors
-----------------------------

A kit-matched element lies within about 0.1 unit of 31, so the ramp and the model
samples never store another weight. ``make calibration`` (``sweeps/calibration.toml``,
outside CI) therefore runs the agreement bench on a copy of the core with known element
errors. ``benches/calibration/element_errors.patch`` is applied to a copy of
``spice/adc_core.spice`` in the run folder and adds one cap_mim_m3_1 from the line of
T15, T16 and T17 to its own top plate on each side. The product's netlist is not
changed. The bench measures the added capacitors with an .ac at the corner, adds them
to the line capacitances of the model's block runs and takes the model's own
calibration at K = 1 with noise off. It stops before the ramp unless that calibration
gives whole weights of 32, 33 and 31 and each of them holds for at least 0.2 unit of
capacitance either way. The ramp then runs through the recording controller, which
also writes the level and binary code of every conversion, so the same conversions
can be read with nominal weights.

The ramp's 16 conversions cross the level transitions 14 to 15, 15 to 16 and 16 to 17,
whose code steps carry the weights of T15, T16 and T17. With the extracted array at
tt a nominal element is searched at 22.95 to 23.01 units and CE at 7.996 units, so
W(CE) is 7.75 and nominal elements read 30.5 to 31.0 units. The added capacitance
puts each perturbed element's searches at the middle of a half-unit step, so its
reading is a whole number, half a unit from a rounding step, and a W(CE) that reads
0.25 unit higher (CE is 0.004 unit below a step, about 10 uV of comparator offset)
leaves every whole weight in place. An earlier sizing of 0.90, 1.89 and 0.21 units
gave readings of 31.5 and 32.5 units, on the rounding step, and was not run.

The run of 2026-12-25 (``make calibration`` at tt on commit 7d66822, schematic with
the extracted array and the former static preamplifier, one ngspice thread,
``build/calibration``; not run since the comparator's power cut) took 7.4 CPU-minutes,
7.1 of them in the ramp deck, and gave:

======= ============ ============= ============== ============ ============ =============== ============
Element Added each   Added (units) Search inputs  Model        Stored       Weight holds    Offset
        side (fF)                  (units)        reading,     reading,     for (unit less, window (mV)
                                                  whole        whole        more)
======= ============ ============= ============== ============ ============ =============== ============
T15     15.680       1.267         24.255, 24.252 32.0, 32     32.0, 32     0.76, 0.25      -0.58, +0.57
T16     28.125       2.273         25.248, 25.246 33.0, 33     33.0, 33     0.75, 0.26      beyond ±2
T17     3.026        0.245         23.252, 23.250 31.0, 31     31.0, 31     0.75, 0.26      -1.75, +0.58
======= ============ ============= ============== ============ ============ =============== ============

The last two columns give how far the element's capacitance, and the comparator offset
from the 0.003 mV of the block runs, may move before the model's whole weight changes.
The controller stored 31 for every other element, as the model does. Its readings
differ from the model's on T3 (30.5 against 31.0 units) and T7 (30.75 against 31.0),
whose searches lie within 0.006 unit of a step, and both round to 31.

========================= ===================================================================
Figure                    Value
========================= ===================================================================
stored_weights_expected   3 of 3 (calibration_weights, exactly 3)
weights_differing         0 of 31
code_error_max            1 code against the model (calibration_agreement, at most 1)
transitions_crossed       3 of 3
step_error_nominal        2.613 codes, read with nominal weights of 31
step_error_stored         0.613 codes, read with the stored weights
unit_mv                   2.33632 mV, the input-referred binary unit of the perturbed model
Transistor codes          462 467 471 476 481 485 490 495 499 504 508 513 517 522 527 531
Model codes               463 467 472 476 481 485 490 495 499 504 508 513 517 522 527 531
Nominal weights           462 466 470 475 480 484 489 494 496 501 505 510 514 519 524 528
========================= ===================================================================

The sampled inputs step by 4.613 units, so a correct code step reads 0.387 above or
0.613 below that. With nominal weights the step across the T15 transition is 4 codes
(0.613 low instead of 0.387 high) and the step across T16 is 2 codes (2.613 low).
The stored weights give 5 and 4 codes there, within the quantisation. T17 stores 31,
so its step is the same either way. The two codes that differ from the model read one
lower on the transistors, as in the agreement run.

Planted fault
-------------

``tests/faults/comparator_pair_length.patch`` leaves MINN of the preamplifier pair at
the 0.15 um default length of the kit symbol while MINP is 0.5 um long. The comparator
then trips at 18.8 to 24.0 mV over the four mismatch samples at tt, beyond the
calibration's 8 LSB headroom, and in sample 3 calibration clips, giving SNDR
54.49 dB, with DNL up to 0.98 LSB (``signoff sim signoff/rhinocal.toml model --corner
tt`` on a patched copy, 2026-12-25). The sign-off run applies it against the sndr row.

The fault used with the former static preamplifier left MINN at 20 um while MINP was
28 um. With the integrating preamplifier that gives only -2.7 mV at tt without
mismatch, well inside the headroom, so it was replaced.

A first candidate shrank the sampler's boost capacitor to 8 by 1 um. It did not move
any figure the wrong way: with a smaller boost the held samples showed less charge
injection, and the third harmonic fell from -74 to -82 dBc. It was not kept.
