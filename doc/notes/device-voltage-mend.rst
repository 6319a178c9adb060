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
17.8 s with the saved nodes, the raw file and Gear.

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
each turn-off. The earlier
attempts (doc/notes/bootstrap_switch-terminal-overstress.rst) showed that a slower
M11, which lets the boot node fall first, cost 10 dB of third harmonic. M10 is now an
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
