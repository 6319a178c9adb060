controller: d_cosim hung on the 93-bit output port
===================================================

The first wrapper had one input port ``in[4:0]`` and one output port
``out[92:0]``. Run through d_cosim with Icarus in ngspice 45,
benches/blocks/cosim_smoke.sp stopped at the initial transient point and never
advanced.

The ngspice Icarus shim keeps each port's value in a single 32-bit VPI word.
Bits above 31 of a wider port are never passed on, and the loop that hands a
changed word to d_cosim starts its mask at 1 << (width - 1), which for 93 bits
wraps to bit 28 here, so a change in bits 29 to 31 never leaves the loop. Small
test modules hung as soon as 30 of the low bits of a 93-bit port changed
together, and ran with up to 29.

The wrapper now has three output ports of at most 32 bits, ``out_high[92:64]``,
``out_mid[63:32]`` and ``out_low[31:0]``, declared in that order. The shim lists
the nodes of a port from its left index and takes the ports in declaration
order, so the d_cosim node lists still run from in[4] and out[92] down to bit 0.
The smoke deck then ran 5 us in 2 s, and a calibrating build ran 40 us, through
66 measurements and CAL_DONE, in 9 s.
