bootstrap_switch: drain stress on the boot pull-down cascode
============================================================

In track the cascode M10 has its drain on the boot node (up to VIN plus VDDA)
while its source floats one threshold below VDDA. ``bootstrap_sine.sp`` showed
2.4 V across it for the whole track phase at ss, -20 C, 1.62 V, with the input
near its peak.

M12, a minimum pfet_01v8_hvt driven by sample_b, now holds the cascode node at
VDDA during track, so M10 sees at most VIN across it (1.39 V in the same window).
What remains is a spike of up to 2.5 V lasting about 0.1 ns at each turn-off,
while M11 pulls the node down ahead of the boot node. The spike comes with the
pull-down itself and is left as it is.

M10 is now a g5v0d10v5 device of 4/0.5 um, rated 5 V, so the spike no longer
stresses a 1.8 V oxide (doc/notes/device-voltage-mend.rst).
