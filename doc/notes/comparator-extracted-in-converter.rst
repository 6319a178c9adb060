comparator: the extracted cell in the converter
===============================================

The drawn comparator meets its own rows on its extraction (``signoff run
signoff/comparator.toml``). The converter was then given the comparator's layout in
signoff/converter.toml, so that every converter bench ran on the extracted
comparator and the extracted array. The fresh-clone CI run of commit 12276b3
(2026-12-25, 24.1 minutes and 104.2 CPU-minutes on 8 cores) gave SIGNOFF PASS for
cdac and comparator and SIGNOFF FAIL for rhinocal, with three findings:

* device_voltage read 2.0047 V at tt, where the schematic comparator gives 1.935 V.
  OUTP and OUTN of the extracted cell rise 0.20 V above VDDA at each edge, for
  about 50 ps (34 excursions past 10 mV in the sampling bench, 5.8 ns in all), so
  the NAND gates' devices see 2.005 V. The schematic's outputs do not leave the rail
  by that much. The extraction puts 2.24 fF between OUTN and OUTP, which run side by
  side, against about 3.5 fF from each to the supplies and the 5 fF of its load. In
  the NAND SR latch one output rises before the other falls, so the rising one lifts
  the other, still high, by roughly 1.8 V times 2.24/12 fF, some 0.3 V before its pfet
  holds it. Spacing the two lines or running VSSA between them is the fix to try.
* The power row read 45.95 uW, against 44.68 uW with the schematic comparator and
  the 45 uW aimed for. The extracted wiring adds to the charge of every strobe.
* The two planted pair faults, drawn in the layout script, were not caught. With
  both input devices drawn 0.15 um long the offset sigma over 16 samples was
  2.56 mV (2.23 mV as drawn), where the same change in the schematic gives 4.48 mV.
  With only the INN fingers at 0.15 um, the model bench stopped in 5 of 12 runs: the
  noise deck's window measurement (t_fire) found no crossing.

Every other row was met on the extracted comparator in that run: comparator_noise
0.113 to 0.199 mV, SNDR 60.22 dB at the worst sample, DNL 0.109 LSB, wake 1.198 us,
residues of 0.0064 LSB and less, fit error 0.497 LSB at tt and 0.600 LSB at ff.

The converter then ran on the comparator's schematic again, with the item
``comparator-in-converter`` in signoff/pending and the model's offset deck searching
from -200 to +200 mV (16 halvings, the same 6 uV bracket), since the planted slip of
the INN device left offsets beyond the former 50 mV ends at some samples.

Mend
----

The converter runs on the extracted comparator again, and the pending item is gone.

* Overshoot: a VDDA line in met3 now runs between the OUTP and OUTN lines over the
  top of the cell, and OUTN moved up to make room. The extraction gives 0.88 fF
  between OUTN and OUTP instead of 2.24 fF. In the sampling bench at tt OUTP and OUTN
  still rise 0.13 V above VDDA at their edges, through the cross-coupled gates of the
  NAND latch as well as the wiring, and device_voltage read 1.936 V there, set by a
  latch output 0.136 V below VSSA against a pfet body at VDDA (signoff sim of
  2026-12-25).
* Power: the wiring's share was won back by smaller switching gates and an earlier
  latch (doc/notes/comparator-power-extracted.rst). The same work found that the
  extracted cell resolved a 0.5 LSB input in 11.09 ns at ss, beyond the 10 ns of the
  bit cycle, and a larger tail current brought it to 7.06 ns.
* Pair faults: the pair's mismatch does follow its area on the extraction. Each
  finger is its own device with its own draw, so a seed draws a different sample on
  the layout than on the schematic, and a sigma over 16 samples moves by about 18 %
  of itself from one set of draws to another. Over the extracted fingers of 12276b3
  with every finger 0.15 um long, the difference of the two inputs' mean threshold
  draws had a standard deviation of 2.39 mV over seeds 1 to 16 and 3.26 mV over seeds
  1 to 64, where the kit's matching predicts 3.76 mV; the slip raises the expected
  sigma to about 1.2 to 1.3 times the 3 mV limit, so whether 16 fixed seeds catch it
  depends on the draws. ngspice must run with signoff's ``ngbehavior=hsa`` to
  reproduce signoff's draws; without it the same seed draws other values. On the
  present layout the slip gave 4.59 mV (caught). The INN-only slip is caught by the
  sndr row, with a value from each of the 12 model runs and 8 of them below 56 dB,
  now that the model's noise
  deck holds its input at the comparator's trip point and runs its transient for the
  30 ns of the strobe's high half: before, at ss the slipped comparator had not fired
  within the deck's 12 ns, and the run stopped without a value. The noise rows' own
  deck, benches/comparator_noise.sp, had the same 12 ns and now runs 30 ns too; its
  figures did not change (ff, 85 C: 0.303 mV).
