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

benches/comparator_noise.sp now holds CLK low. The preamplifier noise is taken at
its outputs, where the latch loads it as it does just before the strobe and the bias
point has no positive feedback. With CLK high the same term was about 4 percent
lower. The noise of the latch input pair is added as 2 mV at the latch gates divided
by the preamplifier gain. Transient runs at the corners put 4kT over the integral of
gm dt of that pair at 1.1 mV or less.
