comparator: noise at ff and 85 C with 0.15 um latch devices
===========================================================

The pfet-input latch fires once the preamplifier outputs have fallen by about one
pfet threshold, and the preamplifier gain at that moment is proportional to that
fall. With the latch devices 0.15 um long, ``signoff sim signoff/rhinocal.toml
comparator_noise --corner ff`` at 85 C measured a fall of only 0.39 V, a gain of 7.9
and 0.454 mV of noise, against 0.6 mV allowed
and 0.225 mV for the former static preamplifier.

The latch pair and both cross-coupled pairs are now 0.3 um long. Their threshold is
higher, so the outputs fall by 0.93 V at ff and 85 C before the latch fires, the gain
is 18.7 and the noise 0.288 mV. The cost is a larger swing on the outputs: the
supply current while strobing at 16 MHz rose from 2.47 to 2.75 uA at tt.
