model: the sampler's compression counted twice
==============================================

The model bench measures the sampler's gain as the ratio of the held fundamental to
the source's, so the figure already holds the compression of the third-order term.
The first model applied that gain and then the compressive cubic term on top, which
lowered the fundamental a second time by 1/(1 + 3r), where r is the third harmonic's
ratio (about 5e-4 at -76 dBc, so 0.15% of gain and the same share of LSB).

The model now takes the linear gain as the measured gain times (1 + 3r) before it
applies the cubic term, and its test checks that the held fundamental carries
exactly the measured gain.
