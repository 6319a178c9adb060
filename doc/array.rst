Capacitor array layout
======================

One side's capacitor array is drawn flat by a Magic Tcl script,
``layout/cdac.tcl``, with its placement from ``layout/cdac_place.py``. ``make
array`` (``layout/array.mk``) runs Magic on the script and writes
``build/array/cdac.gds``. Both sides of the converter use the one layout. The
schematic that the layout is checked against is ``xschem/cdac.sch``, with one
cap_mim_m3_1 instance of 2.09 by 2.09 um for every unit.

.. image:: array.png
   :width: 100%

The picture shows met1, met2, met3, the MIM layer and met4 of
``build/array/cdac.gds``, made by ``$PYTHON_EXE scripts/plot_array.py``.

Floorplan
---------

The cell holds 36 by 36 units on a pitch of 6.4 um. The inner 32 by 32 units are
the 1001 active units and 23 spares, and the two outer rings are 272 dummies. Every
unit has the same surroundings up to the ring, so each one carries the same share
of wiring. The grid is 230.4 um square, and with the trunks on both sides and the
bands below it the cell covers 75,709 um².

Each unit is a 2.09 um MIM square on a 6.0 um met3 plate (its bottom plate), with
its top plate reached on met4 through the MIM contact. A met4 bar of 1.7 um runs
along every column of active units, and a 0.3 um met4 bar lies along every gap
between active rows, so all top plates join into TOP. A unit's bottom plate drops
through a via2 onto a met2 track, which runs under the plates of its half row to
that line's met3 trunk beside the grid. The left and right trunks of a line are
joined by a met2 band below the grid. The plates cover the tracks, so a track sees
TOP only across the 0.4 um gaps between plates. The binary, BT and CE trunks lie
nearest the grid, and the thermometer trunks outside them.

A half row needs at most 15 tracks, and has 16 slots spaced 0.36 um apart. The
slots next to the row gaps, which pass closest to the met4 bars over those gaps, go
to the lines with the shortest tracks in that half row.

A met1 shield on VSSA covers the whole cell, between the lines and the substrate.
Dummies have both plates joined by a via3 beside the MIM and their met4 bars joined
into a ring, which reaches the shield through a via stack at the lower left corner.
Spares join their plates in the same way and drop to the shield through a via1
beside their via2.

Placement
---------

=================== ======= ================================================================
Element             Units   Position
=================== ======= ================================================================
B1, BT              1 each  two of the four centre units
B2                  2       the other two centre units, on a diagonal
B4, B8, CE, B16     4 to 16 whole groups of four mirrored units in the nearest rings
T1 to T31           31 each seven random groups of four, one random diagonal pair and one
                            random unit of the ring just outside the binary units
Spares              23      five groups of four in the far corners and three single units
Dummies             272     the two outer rings
=================== ======= ================================================================

A group of four is one unit in each quadrant, mirrored about both centre lines, and
a diagonal pair is mirrored through the centre, so both are balanced about both
centre lines. The single unit of each thermometer element cannot be, because 31 is
odd. It is taken near the centre, which keeps every element's centroid within 0.145
pitch (0.93 um) of the centre in either direction. The positions come from Python's
``random.Random`` with ``PLACEMENT_SEED = 2027`` in ``layout/cdac_place.py``. A new
seed gives a new layout, which must pass the checks below again.

Layers
------

========= ======================================================================
Layer     Use
========= ======================================================================
met1      VSSA shield under the whole cell
met2      tracks from the units to the trunks, bands joining each line's trunks
met3      bottom plates (BOT lines, or VSSA for spares and dummies), trunks
capm      MIM units, 2.09 um square
met4      top plates (TOP), dummy ring (VSSA)
========= ======================================================================

Ports
-----

Every port is labelled on metal in the top cell. The extracted netlist keeps the
schematic's port order: TOP, VSSA, BOT0 to BOT37.

============ ============ ===============================================================
Port         Label layer  Function
============ ============ ===============================================================
TOP          met4         top plates, the sampling and comparator node
VSSA         met4         dummies, spares and the shield
BOT0..BOT30  met3         T1 to T31, at the foot of the left trunk
BOT31..BOT35 met3         B1, B2, B4, B8, B16
BOT36        met3         BT
BOT37        met3         CE
============ ============ ===============================================================

Each BOT line can be reached on either trunk, and both trunks and the band form one
net.

Checks
------

``signoff run signoff/cdac.toml`` judges the array on its own: DRC by the kit's
KLayout deck and Magic's full rules, LVS by Magic and netgen against
``build/xschem/cdac.spice``, and extraction with parasitics ``c``. Dummies and spares
have both plates on VSSA and drop out of the match as shorted devices, so the
schematic's 1024 devices (spares included) and its 40 ports match. The whole run, including the planted fault below, took
26 CPU-seconds (16.7 s on the clock). Magic's extraction of the cell takes 1.3 CPU-s,
the KLayout DRC 9.4 CPU-s and Magic's DRC 2.8 CPU-s.

The array bench
---------------

The bench ``array`` is a command that runs ``benches/array.sp`` with the corner's
header and the extracted netlist, then ``rhinocal/array_levels.py`` on the result.
The deck drives TOP with 1 V at 1 MHz in an .ac analysis and holds every other port
at ground through its own source, so that source's current gives that port's
capacitance to TOP alone. The array contains no supply and no device that a bias
would move, so the bench has no operating point to set.

The script takes the binary sub-array's thirty-second part as the unit,
(B1 + B2 + B4 + B8 + B16 + BT) / 32, and stores whole weights as the controller
does: CE to 1/16 unit, each element as CE plus its difference to 1/16 unit, then
rounded to a whole unit, half up. It then lists the level of every code P(k) + b,
the capacitance switched for the first k elements and binary code b, with b running
up to the stored weight of the next element less one (and up to 31 above T31). It
prints:

================= ==================================================================
Figure            Meaning
================= ==================================================================
dnl_lsb           largest error of a step between adjacent levels, against the code
                  distance, in LSB (the locked row array_dnl, at most 0.1)
inl_lsb           largest running sum of element errors (weight less stored whole
                  weight) along T1 to T31, from the line through its ends (own row
                  array_inl, at most 0.2)
top_wiring_ff     capacitance from TOP to VSSA (stretch row array_top_wiring, with no
                  limit, so the figure is recorded and gates nothing)
unit_ff           the unit above, in fF
================= ==================================================================

The weights of T1 to T31, each element's excess over its whole weight and the place
of the worst step are printed in the run's log. The script's tests are in
``tests/test_array_levels.py``.

Results
-------

All figures are from the extracted layout, from ``signoff run`` of a configuration
equal to ``signoff/cdac.toml`` with the fault built by ``make -f layout/array.mk
array``, bench ``array``, at the corners of the locked limits. No mismatch is
simulated.

============================================ ========= ========= ========= ===========
Figure                                       tt        ss        ff        Limit
============================================ ========= ========= ========= ===========
dnl_lsb                                      0.0577    0.0492    0.0678    at most 0.1
inl_lsb                                      0.0428    0.0365    0.0503    at most 0.2
top_wiring_ff                                161.5     161.5     161.5
unit_ff                                      12.373    14.497    10.528
Capacitance of all lines to TOP              12.38 pF  14.50 pF  10.53 pF
============================================ ========= ========= ========= ===========

signoff extracts the layout once, at nominal, for every corner. The MIM units follow
the corner through their model (unit_ff), but the extracted wiring does not, so
top_wiring_ff reads 161.5 fF at tt, ss and ff alike, and the wiring part of each
line's weight and of C_P is the nominal one at ss and ff too. The figures at ss and ff
therefore describe those corners only in part. The wiring is about a fifth of each
weight, and a uniform change of it scales every element and bit alike, so its effect
on dnl_lsb and inl_lsb is estimated at well under 0.1 LSB.

Every thermometer element stores 31. Their excess over 31 units lies between -0.058
and +0.001 LSB at tt (-0.069 to +0.001 at ff), and the worst step is the boundary
into T6 (from code 185). The binary steps are within 0.005 LSB of one LSB, and CE
reads 7.995 units (7.994 at ff).

The extraction puts 2.33 to 2.34 fF of wiring between each unit's bottom plate and
TOP (met4 over the plate and the MIM's edges), beside the kit model's 10.0 fF at tt
(2 fF/um² over 2.24 um squares).
It switches with the unit, so it is part of the weight and not of C_P, but it makes
C_DAC 12.4 pF at tt rather than 10.1 pF. The array's share of C_P is the 161.5 fF to
VSSA, 1.3% of C_DAC at tt and 1.5% at ff, with 0.2 fF more to the untied substrate
under the shield.

Each line also carries wiring to VSSA and to the other lines, which loads its
driver but does not change the weights:

=================== ============ ============ ==============
Line                to TOP (fF)  to VSSA (fF) to lines (fF)
=================== ============ ============ ==============
T1 to T31           71.8 to 72.5 199 to 346   522 to 813
B16                 37.4         183          485
B8                  18.7         105          297
B4                  9.4          70           199
B2                  4.7          49           146
B1                  2.3          59           78
BT                  2.3          40           123
CE                  18.6         79           206
=================== ============ ============ ==============

The MIM capacitance is not included in this table (310 fF for a thermometer
element at tt).

Planted fault
-------------

``tests/faults/cdac_track_wrong_half.patch`` takes the first column right of the
centre line into the left half, so its tracks run left on slots that the left half
gives to other lines. It is rebuilt by ``make array``, and LVS finds BOT10 shorted to
BOT12 and BOT13, BOT8 to BOT15, BOT1 to BOT18, and BOT31 to BOT32 and BOT36.

Use in the converter
--------------------

The extracted netlist keeps the schematic's ports and their order, so an instance
written for the schematic takes the layout unchanged. Its only inner net is
``untied_substrate``, because the cell has no substrate tap under its shield. It
holds 2.0 pF, nearly all of it to VSSA through the shield, and 0.16 fF to TOP. Once the converter simulates this layout, the estimated top
plate and line loads in ``spice/adc_core.spice`` describe wiring that the extraction
already contains.
