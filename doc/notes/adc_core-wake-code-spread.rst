adc_core: wake codes spread over three codes at tt
==================================================

The wake bench at tt, on the schematic array, gave 645, 646, 647, 646, 646, 647,
646, 646 for a steady input, while ss and ff held one code. With the input raised
by half an LSB the codes still spread over 645 to 647, so the input was not sitting
on a code transition.

A copy of the bench ran 20 conversions at tt and saved the top plates, the strobe,
the comparator's inner nodes and its output. Every conversion held the same input
(348.000 mV at the fall of SAMPLE), and the residue at each of the ten strobes
repeated from one conversion to the next within 0.25 mV. No state passes from one
conversion to the next on the array, the references or the bias, so no code depends
on its predecessor. The spread came from the comparator's decisions. The ninth
decision went against its input of -0.23 to -0.49 mV in 19 of 20 conversions, and
the tenth went against -2.76 mV in 4 of 20, while -2.74 to -2.80 mV decided correctly
in the others. Each wrong decision turned within one time step of about 60 ps
during regeneration.

The same top-plate and strobe waveforms, replayed from the saved run into the
comparator alone, gave the right decision at both strobes with a time step of
0.5 ns and of 5 ps. A run of the converter deck without ``.options xtrtol=7`` (so
with the truncation-error tolerance of 1 that ngspice sets when XSPICE devices are
present) made no decision against its input in 37, down to +0.26 mV, and held one
code. That run took 1.75 times the CPU time. A run with a 20 ps step limit stopped
at 3.85 us with "timestep too small".

The spread is therefore a numerical error of the transient in the whole converter
deck, where the loose truncation-error tolerance let the latch regenerate in a few
large steps. It is not a fault of the circuit, and no code depended on its
predecessor. The sign-off run at xtrtol 7 then failed the wake row at tt on the
extracted array (last codes 643, 645, 643).

The converter decks now run at xtrtol 3 with the KLU solver (benches/controller.inc).
The wake bench at tt on the extracted array then gave 643 eight times in 26 minutes,
against 36 minutes at xtrtol 1, which gave the same codes. The decisions of the
xtrtol 3 run were not counted one by one.

The runs were scratch copies of benches/wake.sp through ``signoff sim`` at tt. The
20-conversion run and the replay used the schematic array and the first sampler;
the later runs used the sampler and driver of the current version.
