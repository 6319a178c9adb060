comparator: power and resolve time on its extraction
====================================================

With the converter on the extracted comparator (output lines shielded, see
doc/notes/comparator-extracted-in-converter.rst), ``signoff sim signoff/rhinocal.toml
ramp --corner tt`` read 45.94 uW, against 44.68 uW with the comparator's schematic and
the 45 uW aimed for. Of the 45.94 uW, VREF drew 31.66 uW, the bias current 9.00 uW and
the rest of VDDA 5.28 uW (a copy of the ramp deck that also averaged each supply's
power on its own, 2026-12-25; the copy was not kept). The comparator is most of that VDDA share, and its extraction added
wiring to every node that swings in a strobe: 13.4 fF on each preamplifier output,
5.2 to 5.4 fF on each latch output, 6.8 and 5.3 fF on the inverter outputs that run to
the stop switches, 5.3 fF on clk_n and 6.5 to 7.1 fF on OUTP and OUTN.

The same extraction also resolved a 0.5 LSB input in 11.09 ns at ss, -20 C, 1.62 V
(``benches/blocks/comparator_tran.sp`` with the extracted netlist), beyond the 10 ns
of the bit cycle, where the schematic took 7.74 ns. At ss the tail, which carries the
gate-source capacitance of the 28 um pair, first falls from about 0.55 to 0.36 V, and
the outputs start to fall only 2.7 ns after CLK; the wiring on the outputs then slows
the integration.

Attempts
--------

Each attempt was judged by the ramp at tt on the extracted comparator and array. The
layouts of attempts 1 to 3 still had two DRC errors that were mended afterwards (the
latch-tail capacitor 1.34 um clear of OUTN, the NAND output line 0.3 um clear of the
CLK line); the mends moved no device and left the wiring of the switching nodes as it
was.

============================================================= ========== ===============
Change, each on top of the one before                         power (uW) noise at ff,
                                                                         85 C (mV)
============================================================= ========== ===============
1. CAP and CAN removed, MSP and MSN 1 um wide instead of 4    45.34      0.222
2. latch input pfets 0.2 um long instead of 0.3, every        45.07      0.241
   0.84 um gate of the inverters and the SR latch at 0.42 um
3. latch input pfets as pfet_01v8_lvt, 2/0.35 um, instead of  44.93      0.465
   attempt 2's
============================================================= ========== ===============

CAP and CAN had been added to the schematic because the pair turning on at each strobe
lifted an output 0.19 V above VDDA without them; the extraction gives each output
13 fF of wiring, and without the capacitors the outputs of the extracted cell rose at
most 29 mV above VDDA in the sampling bench at tt. The stop switches carry the 20 uA tail with little drop
at 1 um, and their gates swing with the decision in every strobe. The lvt latch of
attempt 3 fired after the outputs had fallen by about 0.3 V at ff and 85 C, which
left a preamplifier gain that made the noise 0.465 mV there.

Kept design
-----------

The latch input pfets are pfet_01v8, 2/0.15 um: they fire earlier than at 0.3 um and
later than the lvt device. With the halved gates of attempt 2, ML0 at 1 um in all and
the clock inverter at 0.5/0.25 and 0.42/0.15 um, the ramp read 44.76 uW, but the
extracted cell then took 10.05 ns at ss to resolve 0.5 LSB. With the pfets that raise
OUTP and OUTN (MS1, MS5) back at 0.84 um it took 9.80 ns, and four variants of the tail
and the cross-coupled latch devices followed:

============ ================ =========== ========== ==============
Tail         Cross-coupled    Resolve at  Ramp at tt Ramp fit
(nominal)    latch devices    ss (ns)     (uW)       error (LSB)
============ ================ =========== ========== ==============
20 uA        0.15 um          9.36        44.88      0.96
25 uA        0.15 um          8.01        44.84      0.91
25 uA        0.3 um           8.47        45.02      0.46
30 uA        0.15 um          7.06        45.10      0.48
============ ================ =========== ========== ==============

The fit errors near 1 LSB come from the calibration, not from the comparator's
decisions. The controller reads each element in quarter units; with the first two
variants one element (20 uA) or two (25 uA) read 31.5 units and were stored as 32,
where the other variants read 31.25 or 31.0 and stored 31 (weights.txt of each run).
That is the whole-weight rounding of doc/notes/model-calibration-rounding.rst, met
here in the transistor ramp; which design meets it depends on readings within a
quarter unit of a rounding step. The stored weights and codes also move the ramp's
power by about 0.1 uW, so the four powers lie within that of each other.

The kept design has the 25 uA tail (MB 1.6/2 um under four 2/2 um devices) and the
cross-coupled devices at 0.15 um. With the 0.3 um cross-coupled devices the latch
regenerated more slowly: in comparator_tran at tt with the half-LSB inputs cut to
0.25 mV, it missed one strobe and took 131 ns to show that decision, while the
0.15 um latch decided every strobe of that run at 20 and 30 uA.

================================ ============ =====================================
Figure (kept design, extracted)  Value        Run
================================ ============ =====================================
noise_mv, worst of six           0.303 mV     ff, 85 C, ``signoff run
                                              signoff/comparator.toml``
offset sigma, 16 samples         2.24 mV      tt, same run
resolve time, 0.5 LSB            8.01 ns      ss, -20 C, 1.62 V, comparator_tran
                                 6.43 ns      tt
                                 5.21 ns      ff, 85 C, 1.98 V
VDDA while strobing at 16 MHz    3.34 uA      tt, comparator_tran, a change of the
                                              SR latch at every strobe
device_voltage                   1.935 V      tt, sampling bench
device_voltage_core              1.937 V      tt, settle bench
================================ ============ =====================================

All from ``signoff sim`` or ``signoff run`` on 2026-12-25 with the extracted comparator
and array; the converter's rows of this design are in the README's results table.

Not kept
--------

Most of the remaining charge of a strobe goes into the preamplifier outputs, which
fall to about 0.33 V in every strobe: once the tail opens, the pair keeps
discharging them into its own source node, which carries the pair's gate-source
capacitance, until the two meet, and that node is recharged through the outputs in
the low half. An nfet of 4/0.15 um in series with each drain of the pair, its gate
on CLK, holds the pair apart from the outputs while CLK is low. In transients of 16
strobes of alternating decisions at 16 MHz, tt, the VDDA charge per strobe fell from
193 to 121 fC with that change in the schematic and from 220 to 156 fC in the
extracted netlist. But the pair's drains then sit near the tail's level when CLK
rises and take their charge from the outputs at the edge: in the noise bench's
single strobe from rest at ff and 85 C the outputs fell to 0.42 V within 60 ps and the
latch fired before the preamplifier had integrated anything. Precharging the drains
would bring back part of the charge. The change and its decks were not kept.
