adc_core: VCCD rang through the bench's supply inductance
==========================================================

The bench feeds VCCD through 1 ohm and 2 nH. The kit buffers on VCCD (clock,
SAMPLE, strobe and comparator outputs) were its only load, so every buffer edge
rang at several GHz. ngspice rejected about one step in ten and needed 83 s for
the first 2 us of the converter at tt, against 51 s with the inductor shorted.

A real VCCD is decoupled where it enters the core. The decap cell now holds 12
MIM units of 1.82 pF (22 pF) between VCCD and VSSD, beside its VREF and VDDA
units. The ramp bench at tt then simulated 50.5 us in 25 minutes.
