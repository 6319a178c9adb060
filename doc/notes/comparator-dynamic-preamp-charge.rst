comparator: charge of the dynamic preamplifier
==============================================

The first dynamic preamplifier had its tail mirror switched by CLK alone. In
``benches/blocks/comparator_tran.sp`` at tt it drew 4.65 uA from VDDA while strobing
at 16 MHz, against about 1.2 uA expected from precharging two outputs of about 20 fF by
1.8 V.

Once the latch had decided, the mirror kept pulling both outputs down to about
50 mV for the rest of the high half. Each strobe then recharged both outputs by
1.75 V, and the tail and the mirror's source node, which carry the gate capacitance
of the 28 um pair and of four 2/2 um mirror devices, swung by about 0.5 V and were
recharged from VDDA through the pair during the low half.

MSP and MSN, in series with the CLK switch and driven by set_buf_n and reset_buf_n,
now open the tail as soon as either side of the latch has decided. The outputs stop
near 0.4 V, and the supply current at tt fell to 2.74 uA. Narrower latch devices
took it to 2.46 uA. Of the charge that each strobe then drew (about 165 fC), the output
precharge took 82 fC, the latch tail 26 fC, the clock inverter 12 fC, the output
inverters 21 fC and the SR latch, which changed state at every strobe of that bench,
31 fC (device currents of one strobe at tt).

The outputs keep falling by about 0.35 V after the tail opens, because the pair
still charges its own source node, so the stop saves less than the ideal.

``signoff sim signoff/rhinocal.toml ramp --corner tt`` (schematic cells, extracted
array) gave power_uw 44.25 with the first sizes (pair 28/0.35 um, latch devices
0.15 um long), 44.39 after the changes for offset and noise, and 44.68 with the
capacitors added for device voltages, against 77.4 with the static preamplifier.
