Device voltages: the whole core scanned, and the mend
=====================================================

The device-voltage rows hold the largest voltage across any pair of terminals of a
1.8 V MOS device to 1.98 V. They were judged over bootstrap_switch and cm_switch in
the sampling bench alone. ``rhinocal/stress.py`` now scans every MOS device of the
cells that a bench names, and holds each to the rating of its family:

=================================== ======= =============================================
Devices                             Rating  Source
=================================== ======= =============================================
01v8 nfets and pfets, lvt and hvt   1.98 V  top of the specification's supply range
g5v0d10v5 nfets and pfets           5.0 V   gate rating in the kit's symbol library
                                            ("XSCHEM Device symbols for the Google-Skywater
                                            SKY130 Process Design Kit (PDK)", section
                                            "Device list": 5 V from gate, 10.5 V from
                                            drain), applied to every pair
=================================== ======= =============================================

A MOS model outside both families stops the scan. Resistors and capacitors are not
scanned. The sampling bench covers both samplers, the tie and the comparator, whose
nodes it now saves (row device_voltage). The settle bench saves every node of
adc_core and covers the 76 dac_driver cells, both samplers, the tie, the comparator
and the kit buffers of the clock, SAMPLE, the strobe and the comparator outputs (row
device_voltage_core). Each bench also prints the largest pair of the g5v0d10v5
devices (rows device_voltage_thick and device_voltage_core_thick), every pair beyond
its rating with its terminal voltages, its excursions and their length, and the range
of VDDA.

Settle bench
------------

At the project's reltol of 1e-3 the trapezoidal rule left the lightly loaded
outputs of the comparator's kit buffers ringing from one time point to the next,
and the scan read up to 1.998 V at tt across a buffer (xboutn, gate of x0 to its
source). At reltol 1e-4 the same pair read 1.952 V and still alternated from point
to point. With Gear integration at 1e-3 the buffers stayed below 1.90 V, while the
physical overshoot that sets the figure, the comparator's kick described below, read
2.063, 2.061 and 2.062 V in the three runs. The sampling bench, which runs at 1e-4,
gave the same pairs within 12 mV at ff with either method. The settle deck therefore
runs with Gear. Its run at tt took 15.7 s before the change (``time`` of
``signoff sim signoff/rhinocal.toml settle --corner tt``, extraction included) and
14.4 to 17.8 s in five runs with the saved nodes, the raw file and Gear, each beside
one other simulation.

Figures of the design before the mend
-------------------------------------

``signoff sim signoff/rhinocal.toml BENCH --corner C`` on 2026-12-25, extracted array,
every other cell from its schematic.

========= ====== ============ ====================================================
Bench     Corner Largest pair Set by
========= ====== ============ ====================================================
sampling  tt     2.078 V      comparator MINN, drain (amp_p) to body
sampling  ss     2.087 V      bootstrap_switch M10, drain to source at turn-off
sampling  ff     2.358 V      comparator MINP, drain (amp_n) to body
settle    tt     2.062 V      comparator MINN, drain (amp_p) to body
settle    ss     1.900 V      kit buffer xboutn, drain to source
settle    ff     2.358 V      comparator MINP, drain (amp_n) to body
========= ====== ============ ====================================================

The comparator's preamplifier outputs sit at VDDA on the side whose input device is
cut off, which is the case for every decision with a large input. At each falling
CLK edge the latch's integration nodes return to VDDA and its tail rises, and both
couple through MLP and MLN into amp_p and amp_n, which rise 0.28 V above VDDA at tt
(0.38 V at ff) and return through the 60 kohm loads within about 1 ns.

Attempt 1: M10 as a thick-oxide device
--------------------------------------

At turn-off M11 pulls casc down ahead of the boot node, so M10 (nfet_01v8, 2/0.15)
held 2.04 V at tt and 2.09 V at ss from drain to source, for at most 0.08 ns at
each turn-off. The earlier attempts (doc/notes/bootstrap_switch-terminal-overstress.rst)
showed that a slower M11, which lets the boot node fall first, cost 10 dB of third
harmonic. M10 is now an
nfet_g5v0d10v5 of 4/0.5 um, the shortest the kit allows, in its own p-well on casc.
It is held to its 5 V rating, and every remaining device of the cell keeps 1.8 V
oxide. The kit's sky130.lib.spice and the continuous models that signoff includes
carry the device, and xschem netlists it (``make netlists``).

=================================== ========== ========== ========== ==========
Sampling bench                      tt         ss         ff         Row
=================================== ========== ========== ========== ==========
device_v_max before                 2.078 V    2.087 V    2.358 V    1.98 V
device_v_max with M10 thick         2.078 V    1.844 V    2.358 V    1.98 V
device_v_max_thick (M10)            2.176 V    2.296 V    2.027 V    5.0 V
hd3_dbc before                      -75.68     -83.97     -78.05     -68
hd3_dbc with M10 thick              -74.04     -79.16     -77.00     -68
hold_droop_lsb before               0.0098     0.0097     0.0039     0.25
hold_droop_lsb with M10 thick       0.0103     0.0103     0.0042     0.25
=================================== ========== ========== ========== ==========

The settle bench gave 2.062, 1.898 and 2.358 V (thick device 1.895, 2.015 and
2.014 V) with residues of 0.0009, 0.0009 and 0.0014 LSB. The largest pair at ss is
now in the comparator's output latch, and tt and ff are still set by the
preamplifier outputs.

The thicker oxide adds drain capacitance to the boot node, which lowers the boost a
little. ``benches/blocks/bootstrap_ron.sp`` (ss, 1.62 V) gave an on-resistance of at
most 227.4 ohm at 85 C and 178.0 ohm at -20 C, against 221.2 and 173.4 ohm with the
thin M10 in the same deck, inside the 300 ohm that the sampler's distortion budget
allows. Other widths were run at the three corners:

========== ================================ ============================
M10 (um)   hd3_dbc at tt, ss, ff            on-resistance at ss, 85 C
========== ================================ ============================
2/0.5      -72.78, -77.26, -77.76           223.5 ohm
4/0.5      -74.04, -79.16, -77.00           227.4 ohm
8/0.5      -73.82, -78.05, -75.91           237.5 ohm
========== ================================ ============================

4/0.5 um was kept. The change is kept because it removes the drain stress of M10
at tt and ss without a slower turn-off and with the third harmonic 10 dB or more
inside its row.

Attempt 2: cancelling the latch's kick on the preamplifier outputs
------------------------------------------------------------------

MKP and MKN, nfet_01v8 devices with the gate on amp_p or amp_n and drain and source
on CLK, take the charge that MLP and MLN give back at each CLK edge: when CLK falls,
their channels form as the latch pair's channels vanish, and the reverse happens when
CLK rises. With the latch pair's full 4 um the cancellation overshot at the rising
edge and the outputs still rose 0.184 V above VDDA at tt. Half the width was kept.
The largest rise of a preamplifier output above VDDA in the sampling bench:

====================== ========== ========== ==========
Comparator             tt         ss         ff
====================== ========== ========== ==========
as it was              0.278 V    0.162 V    0.379 V
MKP, MKN of 4/0.15 um  0.184 V
MKP, MKN of 2/0.15 um  0.113 V    0.072 V    0.153 V
====================== ========== ========== ==========

With the 2 um devices and the thick M10 the sampling bench gave 1.970, 1.840 and
2.181 V, and the settle bench 1.969 V at tt and 2.224 V at ff. The largest pair at
tt then sat in the output latch (MS3 and MS7, drain to source), a NAND stack node
0.18 V below VSSA. The change was kept.

Attempt 3: capacitance on the NAND stack nodes
----------------------------------------------

In the SR latch the node between the two series nfets of each NAND floats whenever
both are off. When the lower gate falls with the output at VDDA, its overlap
capacitance pulls the node down to -0.18 V at tt and -0.22 V at ss, and it stays
there for the rest of the half cycle. A 2 by 2 um cap_mim_m3_1 from each node (nand_p,
nand_n) to VSSA holds it within 0.056, 0.043 and 0.069 V of VSSA at tt, ss and ff
(sampling bench). The change was kept.

Figures after the three attempts
--------------------------------

``signoff sim signoff/rhinocal.toml BENCH --corner C`` on 2026-12-25, extracted
array, every other cell from its schematic.

================================= ========== ========== ========== ==========
Figure                            tt         ss         ff         Row
================================= ========== ========== ========== ==========
sampling device_v_max             1.958 V    1.792 V    2.133 V    1.98 V
sampling device_v_max_thick       2.176 V    2.296 V    2.026 V    5.0 V
settle device_v_max               1.942 V    1.795 V    2.137 V    1.98 V
settle device_v_max_thick         1.895 V    2.015 V    2.023 V    5.0 V
hd3_dbc                           -74.33     -79.04     -78.10     -68
hold_droop_lsb                    0.0172     0.0162     0.0127     0.25
residue_lsb                       0.0008     0.0006     0.0019     0.25
================================= ========== ========== ========== ==========

At tt and ss the largest pair is the drain to source of an output inverter of the
comparator (MI6 or MI8), whose output rises 0.16 V above VDDA at tt as its input
falls. Both device-voltage rows are met on their benches at tt and ss and missed at ff.

The comparator's own figures after attempts 2 and 3 are in doc/comparator.rst:
noise_mv 0.145 to 0.225 mV (was 0.150 to 0.233 mV), an offset sigma of 2.52 mV over
the 16 samples (was 2.47 mV), a resolve time of 0.61 ns at ss (was 0.70 ns), the
preamplifier bandwidth 80 MHz at tt (was 87 MHz) and 16.5 fF on CLK (was 4.4 fF).
The sleep bench gave 0.0029 uA at ff and 85 C, as before. With all three changes the
ramp bench at tt gave fit_error_lsb 0.431 and power_uw 77.4 (0.431 and 77.3 before),
the wake bench at tt 1.198 us (unchanged), and the model bench at tt over its 4
samples a worst DNL of 0.090 LSB and a worst SNDR of 60.12 dB, with no missing code.
The planted fault comparator_load_short.patch, applied to the changed schematic,
still took comparator_noise to 0.80 mV at tt and 85 C. Other corners of the ramp,
wake and model benches were not run.

The fast corner
---------------

At ff VDDA is 1.98 V, the bound itself, so any node that leaves a rail by any amount
takes a pair past its rating. The supply also moves: the bench feeds VDDA from 1.98 V
through 1 ohm and 2 nH, and each current step of the core lifts it above the source.

============ ======================= ================================================
Bench at ff  VDDA at the core         Time above 1.98 V
============ ======================= ================================================
sampling     1.9788 to 1.9810 V      209 ns of 17.6 us in 260 excursions, longest 1.2 ns
settle       1.9784 to 1.9813 V      77 ns of 1.26 us in 81 excursions, longest 2.2 ns
============ ======================= ================================================

Of the 1303 pairs beyond 1.98 V in the settle bench at ff, 631 have both terminals
within 10 mV of the rails at their peak: they hold the full supply, as every off
device of a logic gate does, and go past 1.98 V by up to 1.3 mV only because VDDA
does. The rest go past because one terminal leaves a rail. The bench prints these
nodes ("beyond the rails"); grouped by cause:

=============================== ================== ============= =============================
Nodes                           Beyond the rail    Longest past  Cause
                                                   10 mV
=============================== ================== ============= =============================
comparator amp_p, amp_n         0.157 V above      11 ns         latch kick at reset, what
                                                                 MKP and MKN leave
element lines BN16, BN30, BP8   0.142 V below      6.4 ns        top-plate step through the
and others held low                                              element, against M4 of a
                                                                 dac_driver; its M3 then holds
                                                                 VDDA plus that from gate to
                                                                 drain
comparator nand_p, nand_n       0.072 V below      31 ns         floating stack node, what CNP
                                                                 and CNN leave
comparator OUTP, OUTN, set,     0.07 to 0.14 V     0.3 ns        edge feedthrough of the gates
reset and latch nodes           above                            that drive them
sampler and tie casc, pgate,    0.05 to 0.13 V     0.13 ns       edge feedthrough at the
sample_b, sample_c, sample_d,   beyond                           switching edges
en_b, en_c, en_d
sampler and tie boot            0.03 to 0.07 V     under 0.05 ns undershoot of the boot
                                below                            pull-down as the switch opens
kit buffer nodes, SAMPLE,       0.02 to 0.07 V     0.13 ns       edge feedthrough
strobe, CLK_CTL                 above
=============================== ================== ============= =============================

Each figure is the larger of the two benches at ff. The tie switches only in the
sampling bench. At the first sample after the settle bench starts, MS of the positive
sampler holds 2.031 V from gate to drain for 1.4 ns, because the top plate starts near
0.1 V from the operating point, far below the input. In the sampling bench MS and M6
stay below 1.98 V at every corner (1.969 V at ff).

Edge feedthrough is present at every switching gate, and with VDDA at the bound it
leaves no pair of such a gate any margin, while the supply's own movement takes even
the static pairs past 1.98 V by up to 1.3 mV. Meeting the rows at ff would need
devices rated above 1.98 V in every switching gate of the core. The rows stay open at
ff with the figures above. At tt and ss device_voltage_core is met for the settle
bench's 8-element moves; at tt the 16-element move into the first calibration state
goes beyond 1.98 V.
