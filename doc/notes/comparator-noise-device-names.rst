comparator: the noise deck on the extracted layout
==================================================

``benches/comparator_noise.sp`` takes the latch term from the noise of the latch's
own devices, summed by name (``onoise.m.xdut.xml0.msky130_fd_pr__pfet_01v8`` and eight
more). The extracted netlist keeps the schematic's net names but numbers its
devices (``X0``, ``X1`` and on), and the layout draws ML0 as two halves and each
input device as four fingers. On the layout every run of the deck therefore stops
at the first of those vectors, and the row comparator_noise of
signoff/comparator.toml has no value (``signoff run signoff/comparator.toml``,
2026-12-25). The same holds for ``benches/model/noise.sp``, which the model bench
runs on the converter's comparator.

With the latch frozen, the preamplifier outputs and the latch outputs are held
through 10 ohm that makes no noise, so nearly all of the output noise at the latch
drains comes from the latch's own devices. A copy of the deck that takes the latch
term from the whole output spectrum (``let own = onoise_spectrum^2``) gave the same
noise_mv as the deck on the schematic to six digits at tt, -20 and 85 C (0.144799
and 0.230553 mV). On the extracted layout the copy gave 0.119 and 0.188 mV at tt,
0.113 and 0.178 mV at ss and 0.125 and 0.199 mV at ff, at -20 and 85 C. A copy of
``benches/model/noise.sp`` changed the same way let the model bench run on the
extracted comparator at tt (``signoff sim signoff/rhinocal.toml model --corner tt``:
dnl_lsb 0.072 to 0.095, no missing code, sndr_db 60.23 to 60.39 over the four
samples). Both decks now take the latch term from the whole output spectrum, and
the row comparator_noise of signoff/comparator.toml was met on the extraction in the
fresh-clone CI run of commit 12276b3 with the same figures.
