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

The converter therefore runs on the comparator's schematic again, and the row
``comparator-in-converter`` of signoff/pending stands until the output lines are
redrawn, the power is cut by the wiring's share, and the pair faults are caught on
the extraction. The model's offset deck now searches from -200 to +200 mV (16
halvings, the same 6 uV bracket), since the planted slip of the INN device left
offsets beyond the former 50 mV ends at some samples, and the sndr row then had no
value instead of a failing one.
