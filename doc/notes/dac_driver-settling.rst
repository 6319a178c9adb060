dac_driver: output pfet too narrow for the 8-element move
=========================================================

The first driver had a 1 um output pfet. Its gate is pulled to VSSA while its
source is on VREF, so it works with only 1.2 V of drive, which at ss and -20 C
is close to its threshold. In ``driver_settle.sp`` at ss, -20 C, 1.62 V the top
plate was still 12.6 mV (11 LSB) short of its final value 15 ns after the input
edge of an 8-element move.

Residue at 15 ns fell steeply with width: 0.6 mV at 1.5 um and 0.02 mV at 2 um.
The pfet is now 3 um and the nfet 1 um, which settles both edges to 0.25 LSB in
at most 9.4 ns over the corners run (sf, -20 C, 1.62 V), leaving margin for the
wire loads added at the converter level. Leakage is set by the pre-driver and did
not change.
