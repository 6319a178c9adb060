comparator: bias point of the noise bench
=========================================

The first comparator noise bench held CLK high and took the noise at the latch
outputs. Integrated from 1 kHz to 10 GHz and referred to the input, it gave 4.8 mV,
against 0.18 mV for the preamplifier alone.

With CLK high there is no pull-up on the latch integration nodes at DC, so they fall
to about 20 mV. The latch input pair then sits in triode with a small gm, and its
noise referred to its gates is far above what it is while it integrates. The
cross-coupled pair rests at its balanced point with a loop gain above one, where the
AC gain says nothing about the noise of a decision. Holding CLK at VDDA/2 did not
help, because the integration nodes still sat at 0.12 V.

benches/comparator_noise.sp holds CLK low for the preamplifier term, which is taken at
its outputs, where the latch loads it as it does just before the strobe and the bias
point has no positive feedback. With CLK high the same term was about 4 percent
lower.

The latch was then added as a fixed 2 mV at its gates divided by the preamplifier
gain, a figure taken from hand transient runs, so part of noise_mv did not come from
a simulation at the corner and temperature of the run. The bench now freezes the
latch halfway through its integration, with the integration nodes and the latch
outputs held through resistors that make no noise, which avoids both the triode
input pair and the loop gain above one. It weights the .noise spectrum of the latch
devices by the integration window measured in a transient strobe of the same run.
This puts 0.53 to 0.77 mV at the latch gates over the corners and temperatures of
the row (doc/comparator.rst, Noise estimate).
