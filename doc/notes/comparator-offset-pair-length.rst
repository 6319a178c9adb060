comparator: offset sigma of the 0.35 um input pair
==================================================

With the dynamic preamplifier and the input pair at 28/0.35 um (9.8 um² a device),
``signoff sim signoff/rhinocal.toml comparator_offset --corner tt`` gave a sigma of
3.04 mV over the 16 samples, over the 3 mV row.

Doubling the area of every latch device (0.3 um instead of 0.15 um) moved the
samples by less than 0.5 mV each and the sigma to 2.92 mV, so the latch is not the
cause. The pair itself sets the offset. Its gain-referred spread is larger than the
5.46 mV um of the kit's lvt matching suggests, because the pair runs in weak
inversion, where the current-factor mismatch adds.

The pair is now 28/0.5 um in four fingers (14 um² a device). Each sample moved by
the ratio of the square roots of the areas, and the sigma is 2.46 mV. The longer
gate adds to the capacitance of each top plate, which the model reads through its
top-plate run.
