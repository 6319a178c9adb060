comparator: decisions that repeated the last one
================================================

In the first transient run of the comparator at tt, with the StrongARM outputs
driving the NAND SR latch directly, every half-LSB input (10 mV at the latch gates)
gave the same decision as the strobe before it, while inputs of 50 mV were resolved
correctly.

The input capacitance of a NAND gate depends on its other input. Where that input is
high, the series nfet conducts and the gate sees the whole channel. Where it is low,
the lower nfet is off and less charge moves. The state held by the SR latch therefore
loaded the two latch outputs unequally by a few fF, always in favour of the last
decision.

Each latch output now drives two inverters in series, and the second drives the SR
latch, so both sides of the latch see the same inverter input whatever the SR latch
holds. benches/blocks/comparator_tran.sp shows no wrong decision at tt, ss and ff,
and none with 0.1 mV at the input after decisions from 600 mV of the other sign.
